`timescale 1ps/1fs

module datasheet_tb;

  logic en = 1'b0;
  logic [2:0] band = 3'd4;
  logic [1:0] trim = 2'd3;
  real vtune = 0.6;
  logic clk;
  real amplitude;

  bazlc_vco vco (.en(en), .band(band), .trim(trim), .vtune(vtune), .clk(clk), .amplitude(amplitude));

  int code, balance, samples, step, i;
  real voltage, start;

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "datasheet_tb: no +band=N");
    if (!$value$plusargs("trim=%d", balance)) $fatal(1, "datasheet_tb: no +trim=N");
    if (!$value$plusargs("vtune=%f", voltage)) $fatal(1, "datasheet_tb: no +vtune=V");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "datasheet_tb: no +samples=N");
    if (!$value$plusargs("step=%d", step)) $fatal(1, "datasheet_tb: no +step=PS");
    band = code;
    trim = balance;
    vtune = voltage;

    // well settled with the core off, then the envelope from the enable edge
    #1000000;
    en = 1'b1;
    start = $realtime;
    for (i = 0; i <= samples; i++) begin
      $display("envelope %.6e %.6e", ($realtime - start) * 1.0e-12, amplitude);
      #(step);
    end
    $display("final %.6e", vco.amplitude_final);
    $finish;
  end

endmodule
