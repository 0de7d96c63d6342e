// Plays a pin waveform into the drico model and lists the CLK_OUT edges it makes.
`timescale 1ns / 1fs

module replay_tb;

  real  inp = 0.0, inn = 0.0, vddio = 3.3, vdd = 1.2, temp = 27.0;
  logic term_en = 1'b1, acc_en = 1'b0;
  wire  clk_out;

  drico dut (
    .INP(inp), .INN(inn), .VDDIO(vddio), .VDD(vdd), .TEMP(temp),
    .TERM_EN(term_en), .ACC_EN(acc_en), .CLK_OUT(clk_out)
  );

  // EDGE LOG
  int edges_fd;

  always @(clk_out)
    if (edges_fd != 0) $fdisplay(edges_fd, "%.6f %b", $realtime, clk_out);

  // WAVEFORM
  // Lines of "time_ns inp inn", in rising time. The last line of the log is CLK_OUT at the end.
  initial begin
    string wave_path, edges_path, line, strap;
    int    wave_fd, count, lines;
    real   t, p, n;

    if (!$value$plusargs("wave=%s", wave_path)) $fatal(1, "replay_tb: +wave=FILE is needed");
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "replay_tb: +edges=FILE is needed");
    void'($value$plusargs("vddio=%f", vddio));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("temp=%f", temp));
    if ($value$plusargs("term_en=%s", strap)) term_en = strap == "1" ? 1'b1 : strap == "0" ? 1'b0 : 1'bx;

    edges_fd = $fopen(edges_path, "w");
    if (edges_fd == 0) $fatal(1, "replay_tb: cannot write %s", edges_path);
    wave_fd = $fopen(wave_path, "r");
    if (wave_fd == 0) $fatal(1, "replay_tb: cannot open %s", wave_path);

    lines = 0;
    while ($fgets(line, wave_fd) != 0) begin
      count = $sscanf(line, "%f %f %f", t, p, n);
      if (count != 3) $fatal(1, "replay_tb: %s: cannot read line: %s", wave_path, line);
      if (t < $realtime) $fatal(1, "replay_tb: %s: time goes back at %f ns", wave_path, t);
      #(t - $realtime);
      inp = p;
      inn = n;
      lines++;
    end
    $fclose(wave_fd);
    if (lines < 2) $fatal(1, "replay_tb: %s: fewer than two samples", wave_path);

    #20;
    $fdisplay(edges_fd, "%.6f %b", $realtime, clk_out);
    $fclose(edges_fd);
    edges_fd = 0;
    $finish;
  end

endmodule
