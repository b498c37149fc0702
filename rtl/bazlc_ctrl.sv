module bazlc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic [2:0] band_req,
    input  logic [1:0] trim_req,
    output logic       en,
    output logic [2:0] band,
    output logic [1:0] trim,
    output logic       ready
);

    // settle counts at 100 MHz
    // vbn comes within 0.1% 54.5 us after power-up at ss (bias bench). en waits 60 us.
    localparam int BIAS_CYCLES = 6000;
    // at ss the well filter leaves the frequency 1.8 MHz low 145 ns after enable and 0.4 MHz low
    // 245 ns after (settle bench). ready waits 250 ns, which also covers the 7.95 ns start-up.
    localparam int ENABLE_CYCLES = 25;
    // a band bit switched off needs about 75 ns to come within 0.3 MHz at tt, and 25 ns to come
    // within 0.2 MHz at ss (settle_change bench). a band change waits 100 ns.
    localparam int CHANGE_CYCLES = 10;
    // a trim step moves the tank's common mode, and at ss the frequency is still 0.9 MHz short
    // 250 ns later (settle_change bench). a trim change waits as long as enable.
    localparam int TRIM_CYCLES = 25;

    localparam logic [12:0] BIAS_LAST = 13'(BIAS_CYCLES - 1);
    localparam logic [4:0] ENABLE_LAST = 5'(ENABLE_CYCLES - 1);
    localparam logic [4:0] CHANGE_LAST = 5'(CHANGE_CYCLES - 1);
    localparam logic [4:0] TRIM_LAST = 5'(TRIM_CYCLES - 1);

    logic [12:0] bias_count;
    logic [4:0]  settle_count;
    logic        biased;
    logic        changed;

    assign biased  = bias_count == BIAS_LAST;
    assign changed = band_req != band || trim_req != trim;

    // bias settling after reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            bias_count <= '0;
        else if (!biased)
            bias_count <= bias_count + 13'd1;

    // enable, code and ready
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en           <= 1'b0;
            band         <= 3'd4;
            trim         <= 2'd3;
            ready        <= 1'b0;
            settle_count <= '0;
        end else if (biased) begin
            if (!en_req) begin
                en    <= 1'b0;
                ready <= 1'b0;
                band  <= band_req;
                trim  <= trim_req;
            end else if (!en) begin
                en           <= 1'b1;
                band         <= band_req;
                trim         <= trim_req;
                settle_count <= ENABLE_LAST;
            end else if (!ready && settle_count != '0) begin
                settle_count <= settle_count - 5'd1;
            end else if (changed) begin
                band         <= band_req;
                trim         <= trim_req;
                ready        <= 1'b0;
                settle_count <= trim_req != trim ? TRIM_LAST : CHANGE_LAST;
            end else begin
                ready <= 1'b1;
            end
        end

endmodule
