// Reset test of sar_ctrl in Icarus: no output bit may be unknown or floating.

`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam real PERIOD = 357.143;
    localparam int OUTPUTS = 27;
    localparam real RELEASE = 10.3;
    localparam int CYCLES_AFTER = 45;                                   // three frames and a wait

    logic       clk = 1'b0;
    logic       rst;
    logic       comp = 1'bx;               // the comparator's state in reset is not defined
    logic       trk, tps, drv, cen, settled, ready, valid;
    logic [9:0] d, dout;

    sar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // rst is driven by a process at time zero, so the flops see its rising edge as they do at
    // power-up. A variable declared with 1 gives no edge, and every output would stay unknown
    // until the first rising and falling clock edges.
    initial rst = 1'b1;

    // COMPARATOR AFTER RELEASE
    logic [15:0] lfsr = 16'hace1;

    always @(posedge clk)
        if (!rst) begin
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            comp <= lfsr[0];
        end

    // CHECKS
    int unknown_outputs = 0;
    int checks = 0;
    bit flagged [OUTPUTS];

    function automatic string name(int index);
        case (index)
            0: return "trk";
            1: return "tps";
            2: return "drv";
            3: return "cen";
            4: return "settled";
            5: return "ready";
            6: return "valid";
        endcase
        if (index < 17)
            return $sformatf("d[%0d]", 16 - index);
        return $sformatf("dout[%0d]", 26 - index);
    endfunction

    task automatic check_at(real periods, string moment);
        #(periods * PERIOD - $realtime);
        check(moment);
    endtask

    task automatic check(string moment);
        logic [OUTPUTS-1:0] levels;
        logic level;
        levels = {trk, tps, drv, cen, settled, ready, valid, d, dout};
        checks++;
        for (int index = 0; index < OUTPUTS; index++) begin
            level = levels[OUTPUTS - 1 - index];
            if (level !== 1'b0 && level !== 1'b1 && !flagged[index]) begin
                flagged[index] = 1;
                unknown_outputs++;
                $display("unknown: %s is %b %s (%.3f ns)", name(index), level, moment, $realtime);
            end
        end
    endtask

    initial begin
        check_at(0.001, "in reset");
        check_at(0.25, "in reset");
        check_at(1.75, "in reset");
        check_at(5.1, "in reset");
        check_at(9.6, "in reset");

        #(RELEASE * PERIOD - $realtime);
        rst = 1'b0;
        check("at release");

        repeat (2 * CYCLES_AFTER) begin
            @(clk);
            #1;
            check("after release");
            #(PERIOD / 4);
            check("after release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
