// Controller shell for d_cosim

`timescale 1ns/1ps

module ellwake_ctrl_cosim (
    input  logic clk,
    input  logic run,
    output logic ready
);

    // Delay run by 1 ps
    // ngspice sets the inputs before Icarus starts the controller's processes, so a run held low
    // from time zero would never reach the flops as an edge and would leave them unknown. The
    // delayed net starts unknown, and its first level arrives as an edge.
    wire run_delayed;
    assign #0.001 run_delayed = run;

    ellwake_ctrl ctrl (
        .clk(clk), .run(run_delayed), .ready(ready)
    );

endmodule
