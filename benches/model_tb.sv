`timescale 1ps/1fs

module model_tb;

  logic en = 1'b0;
  logic [2:0] band = 3'd4;
  logic [1:0] trim = 2'd3;
  real vtune = 0.6;
  logic clk;
  real amplitude;

  bazlc_vco vco (.en(en), .band(band), .trim(trim), .vtune(vtune), .clk(clk), .amplitude(amplitude));

  int fd, count, code, balance, cycles, i;
  real voltage, first, last, frequency, start;
  string path, line;

  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "model_tb: no +points=FILE");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: can't open %s", path);

    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%d %d %f", code, balance, voltage);
      if (count != 3) $fatal(1, "model_tb: unread line %s", line);
      band = code;
      trim = balance;
      vtune = voltage;

      // settle the well with the core off, then enable
      #1000000;
      en = 1'b1;
      start = $realtime;
      wait (amplitude >= 0.9 * vco.amplitude_final);
      $display("t90 %0d %0d %.4f %.6e", code, balance, voltage, ($realtime - start) * 1.0e-12);

      // read from 500 ns after enable, as the transistor benches do
      #(500000 - ($realtime - start));
      @(posedge clk) first = $realtime;
      for (i = 0; i < cycles; i++) @(posedge clk);
      last = $realtime;
      frequency = cycles / ((last - first) * 1.0e-12);
      $display("point %0d %0d %.4f %.9e %.6e", code, balance, voltage, frequency, amplitude);
      en = 1'b0;
    end
    $fclose(fd);
    $finish;
  end

endmodule
