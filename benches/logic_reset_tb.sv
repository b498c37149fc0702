`timescale 1ns/1ps

module logic_reset_tb;

    localparam int RUN_CYCLES = 6200;
    localparam int SECOND_RUN_CYCLES = 100;
    localparam int RESET_CYCLES = 4;
    localparam int PRINT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en_req;
    logic [2:0] band_req;
    logic [1:0] trim_req;
    logic       en;
    logic [2:0] band;
    logic [1:0] trim;
    logic       ready;

    int unknown_outputs = 0;
    int seed = 7;

    bazlc_ctrl dut (.clk, .rst_n, .en_req, .band_req, .trim_req, .en, .band, .trim, .ready);

    task automatic sample(input string when);
        logic [6:0] outputs;
        int unknown;
        outputs = {en, band, trim, ready};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        if (unknown > 0 && unknown_outputs < PRINT_LIMIT)
            $display("unknown at %t, %s: en %b band %b trim %b ready %b",
                     $realtime, when, en, band, trim, ready);
        unknown_outputs += unknown;
    endtask

    task automatic clock_cycles(input int count, input string when, input logic stir);
        repeat (count) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            sample(when);
            if (stir && $urandom(seed) % 8 == 0) begin
                en_req = $urandom(seed) % 4 != 0;
                band_req = $urandom(seed);
                trim_req = $urandom(seed);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up: reset asserted from unknown, inputs still unknown, no clock edge yet
        #1 rst_n = 1'b0;
        #1 sample("reset from power-up, before a clock edge");
        #1 en_req = 1'b1;
        band_req = 3'd5;
        trim_req = 2'd1;
        #1 sample("reset from power-up, inputs driven");
        clock_cycles(RESET_CYCLES, "reset held, clock running", 1'b0);

        // released between edges, then past the bias count with changing requests
        #2 rst_n = 1'b1;
        #1 sample("just after release");
        clock_cycles(RUN_CYCLES, "after release", 1'b1);

        // asserted between edges while running, inputs unknown during reset
        #3 rst_n = 1'b0;
        #1 sample("reset asserted while running");
        en_req = 1'bx;
        band_req = 3'bx;
        trim_req = 2'bx;
        clock_cycles(RESET_CYCLES, "reset held, inputs unknown", 1'b0);
        en_req = 1'b1;
        band_req = 3'd2;
        trim_req = 2'd3;
        #2 rst_n = 1'b1;
        #1 sample("just after the second release");
        clock_cycles(SECOND_RUN_CYCLES, "after the second release", 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
