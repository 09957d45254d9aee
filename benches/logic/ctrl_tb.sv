// Controller testbench

`timescale 1ns/1fs

module ctrl_tb;

    // Clocks and timing
    localparam real CLOCK_PERIOD = 31.25;
    localparam real REFERENCE_PERIOD = 250.0;
    localparam int WAKE_PERIODS = 24;
    localparam real STEP_TIME = 8000.0;
    localparam real RUN_TIME = 12000.0;
    localparam real SETTLE_BAND = 0.03;

    // Pins
    logic clk = 1'b0;
    logic clk_ref = 1'b0;
    logic pd;
    logic en;
    logic [4:0] trim = 5'd16;
    real vin = 0.0;
    real vout;
    real duty;
    logic ready;

    // Run and reference gate as in the top
    // The kit's clock gate latches its enable while its clock input is low.
    logic run;
    logic refn;
    logic gate_enable;
    logic refg;

    assign run = en & ~pd;
    assign refn = ~(clk_ref | pd);
    assign refg = refn & gate_enable;

    always @(refn or run) begin
        if (!refn) begin
            gate_enable = run;
        end
    end

    // Filter model and controller
    ellwake_model model (
        .clk(clk), .clk_ref(clk_ref), .pd(pd), .en(en), .trim(trim),
        .vin(vin), .vout(vout), .duty(duty)
    );

    ellwake_ctrl dut (
        .clk(refg), .run(run), .ready(ready)
    );

    // Clocks
    // clk_ref rises 7 ns after clk, as in the filter bench.
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    initial begin
        #7;
        forever begin
            clk_ref = 1'b1;
            #(REFERENCE_PERIOD / 2);
            clk_ref = 1'b0;
            #(REFERENCE_PERIOD / 2);
        end
    end

    // Check bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("  ok    %s", what);
        end else begin
            failures++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Watch ready while run is low
    int ready_while_off = 0;
    int ready_unknown = 0;

    always @(posedge clk) begin
        if (run === 1'b0 && ready !== 1'b0) begin
            ready_while_off++;
        end
    end

    always @(negedge run) begin
        #0.001;
        if (ready !== 1'b0) begin
            ready_while_off++;
        end
    end

    always @(ready) begin
        if ($realtime > 0 && ready !== 1'b0 && ready !== 1'b1) begin
            ready_unknown++;
        end
    end

    // Follow each run
    realtime run_rise = 0.0;
    realtime ready_rise = -1.0;
    int edges = 0;
    int edge_errors = 0;
    int ready_drops = 0;

    always @(posedge run) begin
        run_rise = $realtime;
        ready_rise = -1.0;
        edges = 0;
        edge_errors = 0;
        ready_drops = 0;
    end

    always @(posedge ready) begin
        ready_rise = $realtime;
    end

    always @(negedge ready) begin
        if (run === 1'b1) begin
            ready_drops++;
        end
    end

    // Compare ready with the edge count just after each reference edge
    always @(posedge refg) begin
        edges++;
        #1;
        if (run === 1'b1 && ready !== (edges >= WAKE_PERIODS)) begin
            edge_errors++;
        end
    end

    // Average the model's duty cycle per reference period
    real duty_sum = 0.0;
    int duty_count = 0;
    real period_mean[$];
    realtime period_end[$];

    always @(posedge clk) begin
        duty_sum += duty;
        duty_count++;
    end

    always @(posedge clk_ref) begin
        if (duty_count > 0) begin
            period_mean.push_back(duty_sum / duty_count);
            period_end.push_back($realtime);
        end
        duty_sum = 0.0;
        duty_count = 0;
    end

    // Check a wake-up against the edge count and the time since run rose
    task automatic check_wake(input string what);
        realtime elapsed;
        check(ready_rise >= 0.0, {what, ": ready rises"});
        if (ready_rise >= 0.0) begin
            elapsed = ready_rise - run_rise;
            $display("        ready rose %.1f ns after run", elapsed);
            check(elapsed > (WAKE_PERIODS - 1) * REFERENCE_PERIOD && elapsed <= WAKE_PERIODS * REFERENCE_PERIOD,
                  {what, ": ready rises within the 24th reference period after run"});
        end
        check(edge_errors == 0, {what, ": ready is low before the 24th reference edge and high from it"});
    endtask

    // Check ready against the model's duty cycle since run rose
    // The final value is the mean over the last 2 us of the run, and the duty cycle has settled
    // at the end of the last reference period whose mean lies outside 3% of it.
    task automatic check_settling(input string what);
        real final_duty;
        real total;
        int count;
        int first;
        realtime settled;
        first = period_mean.size();
        for (int i = 0; i < period_mean.size(); i++) begin
            if (period_end[i] > run_rise + REFERENCE_PERIOD && first == period_mean.size()) begin
                first = i;
            end
        end
        total = 0.0;
        count = 0;
        for (int i = first; i < period_mean.size(); i++) begin
            if (period_end[i] > $realtime - 2000.0) begin
                total += period_mean[i];
                count++;
            end
        end
        check(count >= 7, {what, ": model duty cycle recorded over the last 2 us"});
        if (count < 7) begin
            return;
        end
        final_duty = total / count;
        $display("        model duty cycle %.4f at the end of the run", final_duty);
        check(final_duty > 0.2 && final_duty < 0.9, {what, ": model duty cycle settles between 0.2 and 0.9"});
        settled = run_rise;
        for (int i = first; i < period_mean.size(); i++) begin
            if (period_mean[i] < (1.0 - SETTLE_BAND) * final_duty || period_mean[i] > (1.0 + SETTLE_BAND) * final_duty) begin
                settled = period_end[i];
            end
        end
        $display("        duty cycle within 3%% at %.1f ns, ready at %.1f ns after run", settled - run_rise,
                 ready_rise - run_rise);
        check(settled < $realtime - 2000.0, {what, ": model duty cycle settled 2 us before the end of the run"});
        check(ready_rise >= settled, {what, ": ready low until the duty cycle has settled"});
        check(ready === 1'b1 && ready_drops == 0, {what, ": ready high from its rise to the end of the run"});
    endtask

    // Hold run for the wake time and check ready at the filter bench's input step
    task automatic hold_run(input string what);
        #(STEP_TIME);
        check(ready === 1'b1, {what, ": ready high 8 us after run, at the filter bench's input step"});
        #(RUN_TIME - STEP_TIME);
    endtask

    // Check that run low has cleared ready
    task automatic check_off(input string what, input int seen_before);
        check(ready === 1'b0 && ready_while_off == seen_before, {what, ": ready low while run is low"});
    endtask

    // Sequence
    int seen;

    initial begin
        $display("controller bench: clk 32 MHz, clk_ref 4 MHz, trim code 16, wake count %0d", WAKE_PERIODS);

        // Assert power-down from an unknown start
        #10;
        pd = 1'b1;
        en = 1'b0;

        // Hold power-down with en high
        $display("power-down with en high");
        #1000;
        en = 1'b1;
        #(RUN_TIME);
        check(ready_rise < 0.0 && ready === 1'b0, "pd high holds ready low with en high");
        check(edges == 0, "pd high blocks the reference clock");

        // Wake from power-down
        $display("wake from power-down, pd falling as en rises");
        en = 1'b0;
        #1000;
        period_mean.delete();
        period_end.delete();
        pd = 1'b0;
        en = 1'b1;
        hold_run("wake from power-down");
        check_wake("wake from power-down");
        check_settling("wake from power-down");

        // Drop en
        $display("en falling after the wake-up");
        seen = ready_while_off;
        en = 1'b0;
        #1000;
        check_off("en low", seen);

        // Restart with en toggling mid-count
        $display("en low for 500 ns after 12 reference periods");
        en = 1'b1;
        #(12 * REFERENCE_PERIOD + 30.0);
        check(ready === 1'b0, "ready low after 12 reference periods");
        en = 1'b0;
        #500;
        en = 1'b1;
        hold_run("en restarted mid-count");
        check_wake("en restarted mid-count");

        // Restart with a short en pulse low
        $display("en low for 3 ns after 20 reference periods");
        en = 1'b0;
        #1000;
        en = 1'b1;
        #(20 * REFERENCE_PERIOD + 60.0);
        en = 1'b0;
        #3;
        en = 1'b1;
        hold_run("en low for 3 ns");
        check_wake("en low for 3 ns");

        // Override en with pd mid-count
        $display("pd high after 10 reference periods with en high");
        en = 1'b0;
        #1000;
        en = 1'b1;
        #(10 * REFERENCE_PERIOD + 90.0);
        seen = ready_while_off;
        pd = 1'b1;
        #(RUN_TIME);
        check(ready_rise < 0.0, "pd high mid-count keeps ready from rising with en high");
        check_off("pd high mid-count", seen);
        pd = 1'b0;
        hold_run("pd falling with en high");
        check_wake("pd falling with en high");

        // Override en with pd after ready
        $display("pd high after ready with en high");
        seen = ready_while_off;
        pd = 1'b1;
        #10;
        check(ready === 1'b0, "pd high clears ready within 10 ns with en high");
        #1000;
        check_off("pd high after ready", seen);

        // Wake from standby
        $display("wake from standby, en rising alone");
        pd = 1'b0;
        #2000;
        period_mean.delete();
        period_end.delete();
        en = 1'b1;
        hold_run("wake from standby");
        check_wake("wake from standby");
        check_settling("wake from standby");
        en = 1'b0;
        pd = 1'b1;
        #1000;

        // Whole-run watches
        check(ready_while_off == 0, "ready never high while run is low");
        check(ready_unknown == 0, "ready never unknown");

        $display("ctrl_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
