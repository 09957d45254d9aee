// Controller replay on recorded nets

`timescale 1ns/1fs

module ellwake_ctrl_replay;

    logic clk;
    logic run;
    logic ready;

    ellwake_ctrl ctrl (
        .clk(clk), .run(run), .ready(ready)
    );

    // Every change of ready, in ns of the record
    always @(ready) begin
        $display("ready %b %.6f", ready, $realtime - 0.001);
    end

    // Apply the recorded levels
    // Each line holds a time in ns and the levels of clk and run from then on. Every event comes
    // 1 ps late, so that the first levels reach the flops as edges from unknown, as at a power-up.
    initial begin
        string path;
        int file;
        int count;
        real time_ns;
        int clk_level;
        int run_level;
        if (!$value$plusargs("events=%s", path)) begin
            $fatal(1, "ctrl_replay: no +events=FILE");
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $fatal(1, "ctrl_replay: cannot open %s", path);
        end
        count = 0;
        while ($fscanf(file, "%f %d %d\n", time_ns, clk_level, run_level) == 3) begin
            if (time_ns + 0.001 > $realtime) begin
                #(time_ns + 0.001 - $realtime);
            end
            clk = clk_level[0];
            run = run_level[0];
            count++;
        end
        $fclose(file);
        $display("ctrl_replay: %0d events", count);
        $finish;
    end

endmodule
