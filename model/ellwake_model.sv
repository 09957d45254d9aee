// ellwakefilter real-number model
`timescale 1ns/1fs
module ellwake_model (
    input  logic       clk,      // 32 MHz switch clock
    input  logic       clk_ref,  // 4 MHz reference clock
    input  logic       pd,       // power-down, active high
    input  logic       en,       // enable
    input  logic [4:0] trim,     // Csc trim code, 16 nominal
    input  real        vin,      // differential input (V)
    output real        vout,     // differential output (V)
    output real        duty      // duty cycle of the last 32 MHz period
);

    // Every voltage below is differential (p minus n), and every branch value is one side's, so the
    // equations are those of the half circuit. Times inside the model are in seconds.

    // Core branches, each with its M1 switch (ohm)
    real r_in = 80.0e3;
    real r_q = 53.33e3;
    real r_fb = 80.0e3;
    real r_2 = 80.0e3;
    real r_m = 80.0e3;
    real r_b1 = 48.89e3;
    real r_b2 = 164.4e3;
    real r_source = 0.0;

    // Capacitors (F)
    real c_1 = 4.0e-12;
    real c_2 = 4.0e-12;
    real c_i = 5.0e-12;
    real c_vg1 = 1.0e-12;
    real c_vg2 = 1.0e-12;
    real c_vgm = 1.0e-12;
    real csc [0:31];

    // Master drive and vctrl smoothing
    real v_drive = 0.2;
    real tau_smooth = 0.72e-6;

    // Opamps: DC gain, GBW (Hz), odd terms of the output characteristic (1/V^2, 1/V^4)
    real integrator1_gain = 1.0e4;
    real integrator1_gbw = 25.0e6;
    real integrator1_k3 = 0.0;
    real integrator1_k5 = 0.0;
    real integrator2_gain = 1.0e4;
    real integrator2_gbw = 25.0e6;
    real integrator2_k3 = 0.0;
    real integrator2_k5 = 0.0;
    real master_gain = 1.0e4;
    real master_gbw = 25.0e6;
    real master_k3 = 0.0;
    real master_k5 = 0.0;

    // Duty-cycle generator, d against vctrl, as a table in rising vctrl
    integer duty_points = 2;
    real duty_ctrl [0:63];
    real duty_value [0:63];

    // State
    real v1, o1, v2, o2;           // integrator 1 and 2: virtual ground and output
    real vgm, vint, vctrl;         // master: virtual ground, integrator output, smoothed vctrl
    real t_now, t_on_end, t_edge, period, d_now, vin_last;
    real tick = 0.5;
    logic phi, dump;
    wire run = en & ~pd;

    // Parameter file
    reg [8*48:1] name;
    reg [8*48:1] indexed;
    real value;
    integer file, fields, index;
    reg [8*512:1] path;

    initial begin
        for (index = 0; index < 32; index = index + 1)
            csc[index] = 1.257e-12 + 17.44e-15 * (2 + index);
        duty_ctrl[0] = -0.6;
        duty_value[0] = 0.2;
        duty_ctrl[1] = 0.6;
        duty_value[1] = 0.8;

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "ellwake_model: cannot open parameter file %0s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields == 2)
                    set_parameter(name, value);
                else if (fields > 0 || !$feof(file))
                    $fatal(1, "ellwake_model: unreadable line in %0s", path);
            end
            $fclose(file);
            check_parameters;
        end

        reset_state;
        vout = 0.0;
        duty = duty_at(0.0);
    end

    // Set one parameter by name, or stop on an unknown name.
    task set_parameter(input reg [8*48:1] key, input real number);
        integer i, found;
        begin
            found = 1;
            case (key)
                "r_in": r_in = number;
                "r_q": r_q = number;
                "r_fb": r_fb = number;
                "r_2": r_2 = number;
                "r_m": r_m = number;
                "r_b1": r_b1 = number;
                "r_b2": r_b2 = number;
                "r_source": r_source = number;
                "c_1": c_1 = number;
                "c_2": c_2 = number;
                "c_i": c_i = number;
                "c_vg1": c_vg1 = number;
                "c_vg2": c_vg2 = number;
                "c_vgm": c_vgm = number;
                "v_drive": v_drive = number;
                "tau_smooth": tau_smooth = number;
                "integrator1_gain": integrator1_gain = number;
                "integrator1_gbw": integrator1_gbw = number;
                "integrator1_k3": integrator1_k3 = number;
                "integrator1_k5": integrator1_k5 = number;
                "integrator2_gain": integrator2_gain = number;
                "integrator2_gbw": integrator2_gbw = number;
                "integrator2_k3": integrator2_k3 = number;
                "integrator2_k5": integrator2_k5 = number;
                "master_gain": master_gain = number;
                "master_gbw": master_gbw = number;
                "master_k3": master_k3 = number;
                "master_k5": master_k5 = number;
                "duty_points": duty_points = $rtoi(number);
                default: found = 0;
            endcase
            for (i = 0; i < 64 && !found; i = i + 1) begin
                $sformat(indexed, "csc_%0d", i);
                if (key == indexed && i < 32) begin
                    csc[i] = number;
                    found = 1;
                end
                $sformat(indexed, "duty_ctrl_%0d", i);
                if (key == indexed) begin
                    duty_ctrl[i] = number;
                    found = 1;
                end
                $sformat(indexed, "duty_value_%0d", i);
                if (key == indexed) begin
                    duty_value[i] = number;
                    found = 1;
                end
            end
            if (!found)
                $fatal(1, "ellwake_model: unknown parameter %0s", key);
        end
    endtask

    // Stop on values that no circuit has.
    task check_parameters;
        integer i;
        begin
            if (r_in <= 0 || r_q <= 0 || r_fb <= 0 || r_2 <= 0 || r_m <= 0 || r_b1 <= 0 || r_b2 <= 0 || r_source < 0)
                $fatal(1, "ellwake_model: a resistance is not positive");
            if (c_1 <= 0 || c_2 <= 0 || c_i <= 0 || c_vg1 < 0 || c_vg2 < 0 || c_vgm < 0 || tau_smooth <= 0)
                $fatal(1, "ellwake_model: a capacitance or time constant is not positive");
            if (integrator1_gain <= 1 || integrator2_gain <= 1 || master_gain <= 1
                    || integrator1_gbw <= 0 || integrator2_gbw <= 0 || master_gbw <= 0)
                $fatal(1, "ellwake_model: an opamp gain or GBW is out of range");
            for (i = 0; i < 32; i = i + 1)
                if (csc[i] <= 0)
                    $fatal(1, "ellwake_model: csc_%0d is not positive", i);
            if (duty_points < 2 || duty_points > 64)
                $fatal(1, "ellwake_model: duty_points must be 2 to 64");
            for (i = 1; i < duty_points; i = i + 1)
                if (duty_ctrl[i] <= duty_ctrl[i - 1])
                    $fatal(1, "ellwake_model: duty_ctrl does not rise at point %0d", i);
        end
    endtask

    // Duty cycle of the generator at a vctrl, interpolated in its table and held at its ends
    function real duty_at(input real control);
        integer i;
        begin
            if (control <= duty_ctrl[0])
                duty_at = duty_value[0];
            else if (control >= duty_ctrl[duty_points - 1])
                duty_at = duty_value[duty_points - 1];
            else begin
                duty_at = duty_value[0];
                for (i = 1; i < duty_points; i = i + 1)
                    if (control < duty_ctrl[i] && control >= duty_ctrl[i - 1])
                        duty_at = duty_value[i - 1] + (duty_value[i] - duty_value[i - 1])
                            * (control - duty_ctrl[i - 1]) / (duty_ctrl[i] - duty_ctrl[i - 1]);
            end
        end
    endfunction

    // Opamp output characteristic and its slope: the input a/gain needs for output o
    function real shape(input real o, input real k3, input real k5);
        shape = o * (1.0 + k3 * o * o + k5 * o * o * o * o);
    endfunction

    function real slope(input real o, input real k3, input real k5);
        slope = 1.0 + 3.0 * k3 * o * o + 5.0 * k5 * o * o * o * o;
    endfunction

    task reset_state;
        begin
            v1 = 0.0; o1 = 0.0; v2 = 0.0; o2 = 0.0;
            vgm = 0.0; vint = 0.0; vctrl = 0.0;
            phi = 1'b0;
            dump = 1'b0;
            t_now = $realtime * 1e-9;
            t_on_end = t_now;
            t_edge = -1.0;
            period = 31.25e-9;
            d_now = duty_at(0.0);
            vin_last = vin;
        end
    endtask

    // Advance the biquad by h seconds with the input going from u0 to u1, by the trapezoidal rule
    // with the opamp characteristics linearised at the start of the step (one Newton step).
    task step_biquad(input real h, input real u0, input real u1);
        real s, g1, g2, w1, w2, a1, a2, p1, p2, n1, n2, k;
        real i1, i2, do1, do2, dv1, dv2;
        real m00, m01, m03, m10, m11, m21, m22, m23, m32, m33;
        real r0, r1, r2, r3, a, b, c, e, f0, f2, det, x0, x1, x2, x3;
        begin
            s = phi ? 1.0 : 0.0;
            k = 0.5 * h;
            a1 = integrator1_gain;
            a2 = integrator2_gain;
            w1 = 6.283185307179586 * integrator1_gbw / a1;
            w2 = 6.283185307179586 * integrator2_gbw / a2;
            p1 = slope(o1, integrator1_k3, integrator1_k5);
            p2 = slope(o2, integrator2_k3, integrator2_k5);
            n1 = c_1 + c_vg1;
            n2 = c_2 + c_vg2;
            g1 = s * (1.0 / (r_in + r_source) + 1.0 / r_q + 1.0 / r_fb) + 1.0 / r_b1;
            g2 = s / r_2 + 1.0 / r_b2;

            // Integrator 1: branches meet at X1, which M1 joins to vg1 while phi is high
            i1 = s * ((u0 - v1) / (r_in + r_source) + (o1 - v1) / r_q + (-o2 - v1) / r_fb) - v1 / r_b1;
            do1 = w1 * (-a1 * v1 - shape(o1, integrator1_k3, integrator1_k5));
            dv1 = (i1 + c_1 * do1) / n1;

            // Integrator 2: R2 from out1
            i2 = s * (o1 - v2) / r_2 - v2 / r_b2;
            do2 = w2 * (-a2 * v2 - shape(o2, integrator2_k3, integrator2_k5));
            dv2 = (i2 + c_2 * do2) / n2;

            // Step matrix I - h/2 J in the order v1, o1, v2, o2, and its right side h f + h/2 B du
            m00 = 1.0 + k * (g1 + c_1 * w1 * a1) / n1;
            m01 = -k * (s / r_q - c_1 * w1 * p1) / n1;
            m03 = k * s / r_fb / n1;
            m10 = k * w1 * a1;
            m11 = 1.0 + k * w1 * p1;
            m21 = -k * s / r_2 / n2;
            m22 = 1.0 + k * (g2 + c_2 * w2 * a2) / n2;
            m23 = k * c_2 * w2 * p2 / n2;
            m32 = k * w2 * a2;
            m33 = 1.0 + k * w2 * p2;
            r0 = h * dv1 + k * s / (r_in + r_source) / n1 * (u1 - u0);
            r1 = h * do1;
            r2 = h * dv2;
            r3 = h * do2;

            // Eliminate the outputs, solve for the virtual grounds, then take the outputs back
            a = m00 - m01 * m10 / m11;
            b = -m03 * m32 / m33;
            f0 = r0 - m01 * r1 / m11 - m03 * r3 / m33;
            c = -m21 * m10 / m11;
            e = m22 - m23 * m32 / m33;
            f2 = r2 - m21 * r1 / m11 - m23 * r3 / m33;
            det = a * e - b * c;
            x0 = (f0 * e - b * f2) / det;
            x2 = (a * f2 - c * f0) / det;
            x1 = (r1 - m10 * x0) / m11;
            x3 = (r3 - m32 * x2) / m33;
            v1 = v1 + x0;
            o1 = o1 + x1;
            v2 = v2 + x2;
            o2 = o2 + x3;
        end
    endtask

    // Advance the master by h seconds: the R-MOSFET branch while phi is high, Csc on vgm while dump
    task step_master(input real h);
        real s, k, a3, w3, p3, node, im, dvi, dvg, dvc;
        real m00, m01, m10, m11, m21, m22, r0, r1, r2, det, x0, x1;
        begin
            s = phi ? 1.0 : 0.0;
            k = 0.5 * h;
            a3 = master_gain;
            w3 = 6.283185307179586 * master_gbw / a3;
            p3 = slope(vint, master_k3, master_k5);
            node = c_i + c_vgm + (dump ? csc[trim] : 0.0);

            im = s * (v_drive - vgm) / r_m;
            dvi = w3 * (-a3 * vgm - shape(vint, master_k3, master_k5));
            dvg = (im + c_i * dvi) / node;
            dvc = (vint - vctrl) / tau_smooth;

            // Step matrix in the order vgm, vint, vctrl
            m00 = 1.0 + k * (s / r_m + c_i * w3 * a3) / node;
            m01 = k * c_i * w3 * p3 / node;
            m10 = k * w3 * a3;
            m11 = 1.0 + k * w3 * p3;
            m21 = -k / tau_smooth;
            m22 = 1.0 + k / tau_smooth;
            r0 = h * dvg;
            r1 = h * dvi;
            r2 = h * dvc;
            det = m00 * m11 - m01 * m10;
            x0 = (r0 * m11 - m01 * r1) / det;
            x1 = (m00 * r1 - m10 * r0) / det;
            vgm = vgm + x0;
            vint = vint + x1;
            vctrl = vctrl + (r2 - m21 * x1) / m22;
        end
    endtask

    // Bring the state from t_now to t_end, splitting the step where phi falls
    task advance(input real t_end);
        real t_stop, u_stop;
        begin
            while (run && t_end > t_now + 1e-18) begin
                t_stop = t_end;
                if (phi && t_on_end > t_now && t_on_end < t_stop)
                    t_stop = t_on_end;
                u_stop = vin_last + (vin - vin_last) * (t_stop - t_now) / (t_end - t_now);
                step_biquad(t_stop - t_now, vin_last, u_stop);
                step_master(t_stop - t_now);
                vin_last = u_stop;
                t_now = t_stop;
                if (phi && t_now >= t_on_end)
                    phi = 1'b0;
            end
            t_now = t_end;
            vin_last = vin;
            vout = run ? o2 : 0.0;
        end
    endtask

    // Run and reset
    // In power-down and standby the master is reset and the biquad held at zero differential.
    always @(run) begin
        if (!run) begin
            reset_state;
            vout = 0.0;
            duty = d_now;
        end else begin
            reset_state;
        end
    end

    // Start each switch period: phi is high for d of it, with d from vctrl at the clock edge
    always @(posedge clk) begin
        if (run) begin
            advance($realtime * 1e-9);
            if (t_edge >= 0.0) begin
                period = t_now - t_edge;
                duty = d_now;
            end
            t_edge = t_now;
            d_now = duty_at(vctrl);
            t_on_end = t_now + d_now * period;
            phi = 1'b1;
            tick = (d_now < 0.5 ? d_now : 1.0 - d_now) * period * 1e9 / 8.0;
            if (tick < 0.05)
                tick = 0.05;
        end
    end

    // Reference phases: Csc samples the crossed drive while clk_ref is high and is dumped on vgm while
    // it is low; the dump shares the sampled charge with the master's virtual ground at once.
    always @(clk_ref) begin
        if (run) begin
            advance($realtime * 1e-9);
            if (!clk_ref) begin
                vgm = ((c_i + c_vgm) * vgm - csc[trim] * v_drive) / (c_i + c_vgm + csc[trim]);
                dump = 1'b1;
            end else
                dump = 1'b0;
        end
    end

    // Substep tick, an eighth of the shorter phase, so that each phase takes at least eight substeps
    always begin
        #(tick);
        advance($realtime * 1e-9);
    end

endmodule
