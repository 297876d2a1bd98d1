`timescale 1ps/1fs

module tokstop_tb #(parameter real OFFSET_LOW = 0.0);
  real amplitude, start, rise, top, fall, finish, frequency;
  real current;
  real done = 0.0;
  int edges;
  string path, mode;
  logic stop1, stop2, stop3;
  logic [5:0] code_l = 6'd28, code_u = 6'd50;

  tokstop #(.OFFSET_LOW(OFFSET_LOW)) dut(.iin(current), .code_l(code_l), .code_u(code_u),
    .stop1(stop1), .stop2(stop2), .stop3(stop3));

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "echo";
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 2e-6;
    if (!$value$plusargs("out=%s", path)) path = "edges.txt";
    start = 5000.0;
    if (!$value$plusargs("rise_ps=%f", rise)) rise = 1500.0;
    if (!$value$plusargs("top_ps=%f", top)) top = 1500.0;
    if (!$value$plusargs("fall_ps=%f", fall)) fall = 1500.0;
    finish = 40000.0;
    frequency = 20e6;
    current = 0.0;
    edges = $fopen(path, "w");
    if (mode == "zt") begin
      $fdisplay(edges, "time_ps vc_low_v");
      finish = 200000.0;
    end else
      $fdisplay(edges, "stop edge time_ps");
  end

  // echo: trapezoid as in the transistor benches; zt: a 1 ua sine at 20 mhz
  always #1 begin
    if (mode == "zt")
      current = 1e-6 * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-12);
    else if ($realtime < start) current = 0.0;
    else if ($realtime < start + rise) current = amplitude * ($realtime - start) / rise;
    else if ($realtime < start + rise + top) current = amplitude;
    else if ($realtime < start + rise + top + fall) current = amplitude * (start + rise + top + fall - $realtime) / fall;
    else current = 0.0;
    if (mode == "zt" && $realtime > 100000.0 && $rtoi($realtime) % 10 == 0)
      $fdisplay(edges, "%.1f %.9e", $realtime, dut.vc[0]);
    if ($realtime >= finish || (done > 0.0 && $realtime >= done)) begin
      $fclose(edges);
      $finish;
    end
  end

  always @(stop1) if (mode == "echo") $fdisplay(edges, "stop1 %s %.3f", stop1 ? "rise" : "fall", $realtime);
  always @(stop2) if (mode == "echo") $fdisplay(edges, "stop2 %s %.3f", stop2 ? "rise" : "fall", $realtime);
  always @(stop3) if (mode == "echo") $fdisplay(edges, "stop3 %s %.3f", stop3 ? "rise" : "fall", $realtime);

  // an echo is over once the low comparator has fallen back
  always @(posedge stop3) if (mode == "echo" && $realtime > start) done = $realtime + 2000.0;
endmodule
