`timescale 1ns/1ps

module logic_tb;

    // expected counts in 100 MHz cycles
    localparam int BIAS_CYCLES = 6000;
    localparam int ENABLE_CYCLES = 25;
    localparam int CHANGE_CYCLES = 10;
    localparam int TRIM_CYCLES = 25;

    localparam int CYCLE_LIMIT = 7000;
    localparam int READY_EDGES = 5;
    localparam real FREQUENCY_TOLERANCE = 1.0e6;   // Hz, at each rising edge of ready

    logic       clk;
    logic       rst_n;
    logic       en_req;
    logic [2:0] band_req;
    logic [1:0] trim_req;
    logic       en;
    logic [2:0] band;
    logic [1:0] trim;
    logic       ready;
    logic       vco_clk;
    real        amplitude;
    real        vtune = 0.6;

    int failures = 0;
    int edges = 0;
    int ready_edges = 0;

    bazlc_ctrl dut (.clk, .rst_n, .en_req, .band_req, .trim_req, .en, .band, .trim, .ready);
    bazlc_vco vco (.en, .band, .trim, .vtune, .clk(vco_clk), .amplitude);

    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    task automatic fail(input string message);
        failures++;
        $display("failure at %t: %s", $realtime, message);
    endtask

    // expected outputs
    logic       want_en;
    logic [2:0] want_band;
    logic [1:0] want_trim;
    logic       want_ready;
    int         since_release;
    int         settle_left;

    function automatic logic requested_change();
        return band_req != want_band || trim_req != want_trim;
    endfunction

    task automatic reset_expectation();
        want_en = 1'b0;
        want_band = 3'd4;
        want_trim = 2'd3;
        want_ready = 1'b0;
        since_release = 0;
    endtask

    task automatic apply_request();
        want_band = band_req;
        want_trim = trim_req;
    endtask

    always @(negedge rst_n) begin
        reset_expectation();
        #1 compare("asynchronous reset");
    end

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            fail($sformatf("scenario still running after %0d cycles", CYCLE_LIMIT));
            $display("failures = %0d", failures);
            $finish;
        end

        if (rst_n !== 1'b1)
            reset_expectation();
        else if (++since_release >= BIAS_CYCLES) begin
            if (!en_req) begin
                want_en = 1'b0;
                want_ready = 1'b0;
                apply_request();
            end else if (!want_en) begin
                want_en = 1'b1;
                apply_request();
                settle_left = ENABLE_CYCLES;
            end else if (!want_ready) begin
                if (--settle_left == 0) begin
                    if (requested_change()) begin
                        settle_left = trim_req != want_trim ? TRIM_CYCLES : CHANGE_CYCLES;
                        apply_request();
                    end else
                        want_ready = 1'b1;
                end
            end else if (requested_change()) begin
                settle_left = trim_req != want_trim ? TRIM_CYCLES : CHANGE_CYCLES;
                apply_request();
                want_ready = 1'b0;
            end
        end
    end

    task automatic compare(input string when);
        if ({en, band, trim, ready} !== {want_en, want_band, want_trim, want_ready})
            fail($sformatf("%s: en %b band %0d trim %0d ready %b, expected en %b band %0d trim %0d ready %b",
                           when, en, band, trim, ready, want_en, want_band, want_trim, want_ready));
    endtask

    always @(negedge clk)
        compare("cycle");

    // intervals from reset release, enable and code changes to en and ready
    int         release_edge;
    int         settle_edge;
    int         settle_cycles;
    string      settle_cause;
    logic       request_dropped;
    logic       last_en = 1'b0;
    logic       last_ready = 1'b0;
    logic [4:0] last_code = '0;

    always @(posedge rst_n) begin
        release_edge = edges;
        request_dropped = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && en_req !== 1'b1)
            request_dropped = 1'b1;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (en === 1'b1 && last_en !== 1'b1) begin
                if (edges - release_edge < BIAS_CYCLES)
                    fail($sformatf("en rose %0d cycles after reset release", edges - release_edge));
                else if (!request_dropped && edges - release_edge != BIAS_CYCLES)
                    fail($sformatf("en rose %0d cycles after reset release, expected %0d with en_req high",
                                   edges - release_edge, BIAS_CYCLES));
                settle_edge = edges;
                settle_cycles = ENABLE_CYCLES;
                settle_cause = "enable";
            end else if (en === 1'b1 && {band, trim} !== last_code) begin
                settle_edge = edges;
                settle_cycles = trim !== last_code[1:0] ? TRIM_CYCLES : CHANGE_CYCLES;
                settle_cause = trim !== last_code[1:0] ? "a trim change" : "a band change";
            end
            if (ready === 1'b1 && last_ready !== 1'b1 && edges - settle_edge != settle_cycles)
                fail($sformatf("ready rose %0d cycles after %s, expected %0d", edges - settle_edge,
                               settle_cause, settle_cycles));
        end
        last_en = en;
        last_ready = ready;
        last_code = {band, trim};
    end

    // oscillator at each rising edge of ready
    always @(posedge ready) begin
        ready_edges++;
        if (amplitude < 0.9 * vco.amplitude_final)
            fail($sformatf("amplitude %.4f V at ready, below 90%% of %.4f V", amplitude, vco.amplitude_final));
        if (vco.frequency - vco.frequency_settled > FREQUENCY_TOLERANCE ||
            vco.frequency_settled - vco.frequency > FREQUENCY_TOLERANCE)
            fail($sformatf("frequency %.4f MHz from settled at ready",
                           (vco.frequency - vco.frequency_settled) * 1.0e-6));
    end

    // scenario
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // a request made at this edge drops ready only at the next, so the wait starts a cycle later
    task automatic wait_ready(input int limit);
        int waited;
        @(negedge clk);
        for (waited = 1; ready !== 1'b1 && waited < limit; waited++)
            @(negedge clk);
        if (ready !== 1'b1)
            fail($sformatf("ready still low after %0d cycles", limit));
    endtask

    task automatic expect_code(input logic [2:0] wanted_band, input logic [1:0] wanted_trim);
        if (band !== wanted_band || trim !== wanted_trim)
            fail($sformatf("band %0d trim %0d, expected the last request, band %0d trim %0d",
                           band, trim, wanted_band, wanted_trim));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        en_req = 1'b1;
        band_req = 3'd4;
        trim_req = 2'd3;

        // power-up: reset asserted from unknown before the first clock edge, released between edges
        #1 rst_n = 1'b0;
        #21 rst_n = 1'b1;

        // enable requested from the start, and a band request while the bias settles
        cycles(100);
        band_req = 3'd2;
        wait_ready(BIAS_CYCLES + ENABLE_CYCLES);
        expect_code(3'd2, 2'd3);

        // requests during a change settle are held, and the last one is applied
        cycles(20);
        band_req = 3'd0;
        cycles(3);
        band_req = 3'd5;
        cycles(2);
        band_req = 3'd6;
        trim_req = 2'd2;
        wait_ready(CHANGE_CYCLES + TRIM_CYCLES + 5);
        expect_code(3'd6, 2'd2);

        // band and trim together
        cycles(15);
        band_req = 3'd3;
        trim_req = 2'd3;
        wait_ready(TRIM_CYCLES + 2);

        // disable, and the codes follow their requests while en is low
        cycles(5);
        en_req = 1'b0;
        cycles(2);
        band_req = 3'd1;
        cycles(3);
        expect_code(3'd1, 2'd3);

        // requests during the enable settle, the last one a cycle before it ends
        en_req = 1'b1;
        cycles(5);
        trim_req = 2'd0;
        cycles(ENABLE_CYCLES - 6);
        band_req = 3'd7;
        wait_ready(ENABLE_CYCLES + TRIM_CYCLES + 2);
        expect_code(3'd7, 2'd0);

        // disable during a change settle, then a one-cycle enable request
        cycles(10);
        band_req = 3'd4;
        cycles(4);
        en_req = 1'b0;
        cycles(3);
        en_req = 1'b1;
        cycles(1);
        en_req = 1'b0;
        cycles(5);

        // enable at the held codes
        en_req = 1'b1;
        trim_req = 2'd3;
        wait_ready(ENABLE_CYCLES + CHANGE_CYCLES);
        cycles(10);

        // reset while ready, asserted and released between edges
        #2 rst_n = 1'b0;
        cycles(3);
        #3 rst_n = 1'b1;
        cycles(200);

        if (ready_edges != READY_EDGES)
            fail($sformatf("%0d rising edges of ready, expected %0d", ready_edges, READY_EDGES));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
