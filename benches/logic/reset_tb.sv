// Controller reset test

`timescale 1ns/1fs

module reset_tb;

    // Pins with no initial values
    logic clk_ref;
    logic pd;
    logic en;
    logic ready;

    // Run and reference gate as in the top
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

    ellwake_ctrl dut (
        .clk(refg), .run(run), .ready(ready)
    );

    // Count unknown outputs at one instant
    int unknown_outputs = 0;

    task automatic sample(input string when);
        if (ready === 1'b0 || ready === 1'b1) begin
            $display("  %-44s ready %b", when, ready);
        end else begin
            unknown_outputs++;
            $display("  %-44s ready %b, unknown", when, ready);
        end
    endtask

    // Start the reference clock after reset
    task automatic start_clock;
        fork
            forever begin
                clk_ref = 1'b1;
                #125;
                clk_ref = 1'b0;
                #125;
            end
        join_none
    endtask

    // Sequence
    initial begin
        $display("controller reset test from an unknown start");
        #100;
        $display("  ready %b before reset, pd, en and clk_ref unknown", ready);

        // Assert power-down with en and clk_ref unknown
        pd = 1'b1;
        #10;
        sample("10 ns after pd rises, en unknown");
        start_clock();
        #1000;
        sample("1 us of clk_ref in power-down, en unknown");

        // Standby
        en = 1'b0;
        pd = 1'b0;
        #1000;
        sample("1 us of standby");

        // Run through the wake count
        en = 1'b1;
        #1000;
        sample("1 us after en rises");
        #6000;
        sample("7 us after en rises");

        // Power-down again with en high
        pd = 1'b1;
        #10;
        sample("10 ns after pd rises, en high");

        $display("reset_tb: unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
