`timescale 1ns / 1ps

// Reset test of lo_align_ctrl, which counts output bits left X or Z once reset_n is low
module ctrl_reset_tb;

    localparam real Period = 2.0;
    localparam int ResetChecks = 4;
    localparam int RunChecks = 100;

    logic       clk = 1'b0;
    logic       reset_n = 1'bx;
    logic       enable = 1'bx;
    logic       dec = 1'bx;
    logic [3:0] coarse = 'x;
    logic       swap, hold_a, hold_b, strobe, cal_en, done;
    logic [4:0] trim;
    logic [3:0] coarse_eff;
    logic [14:0] outputs;

    lo_align_ctrl dut (.*);

    assign outputs = {swap, hold_a, hold_b, strobe, cal_en, done, trim, coarse_eff};

    always #(Period / 2) clk = ~clk;

    int unknown_outputs = 0;

    task automatic check(string when);
        int unknown;
        unknown = 0;
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        if (unknown > 0)
            $display("error at %0.3f ns, %s: %0d output bits X or Z (%b)", $realtime, when, unknown, outputs);
        unknown_outputs += unknown;
    endtask

    // The latch's decisions alternate, so both keep and clear reach the trim
    always @(posedge strobe) #0.8 dec = !dec;

    initial begin
        // Reset with every input unknown, asserted between clock edges
        #3.3;
        reset_n = 1'b0;
        #0.1;
        check("as reset_n fell");
        repeat (ResetChecks) begin
            @(negedge clk);
            check("reset_n low, inputs unknown");
        end

        // Inputs driven, then reset released before a falling edge
        // The checks run for 100 clocks, which covers the 58 clocks to done and the held result.
        @(posedge clk);
        #0.3;
        enable = 1'b1;
        dec = 1'b0;
        coarse = 4'd11;
        reset_n = 1'b1;
        repeat (RunChecks) begin
            @(negedge clk);
            check("after reset release");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
