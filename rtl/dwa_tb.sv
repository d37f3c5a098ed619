// DWA self-checking testbench

`timescale 1ns / 1ps

module dwa_tb;

  localparam int Elements = 7;
  localparam real Period = 15.625;
  localparam real InputDelay = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] thermo = 7'd0;
  logic [6:0] sel;
  logic [2:0] dout;

  dwa dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .thermo (thermo),
    .sel    (sel),
    .dout   (dout)
  );

  // reference model
  int         model_pointer = 0;
  logic [2:0] model_dout = 3'd0;

  function automatic int ones(input logic [6:0] code);
    int total = 0;
    for (int i = 0; i < Elements; i++) total += code[i];
    return total;
  endfunction

  function automatic logic [6:0] selection(input int pointer, input int count);
    logic [6:0] result = 7'd0;
    for (int i = 0; i < count; i++) result[(pointer + i) % Elements] = 1'b1;
    return result;
  endfunction

  // counters
  int failures = 0;
  int checked = 0;
  int code_seen[8];
  int wraps = 0;
  int full_empty = 0;
  int bubbles = 0;
  int seed_random = 1729;
  int seed_bubble = 4242;
  int previous_count = -1;

  always #(Period / 2) clk = ~clk;

  // compare sel before the edge, then move the model and dout after it
  task automatic apply(input logic [6:0] code);
    int count;
    logic [6:0] expected;
    thermo = code;
    count = ones(code);
    #(Period - InputDelay - 0.5);
    expected = selection(model_pointer, count);
    if (sel !== expected || dout !== model_dout) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t: thermo %b pointer %0d sel %b expected %b dout %0d expected %0d",
                 $time, code, model_pointer, sel, expected, dout, model_dout);
    end
    checked++;
    code_seen[count]++;
    if (model_pointer + count >= Elements) wraps++;
    if ((count == 0 && previous_count == 7) || (count == 7 && previous_count == 0)) full_empty++;
    if (code != selection(0, count)) bubbles++;
    previous_count = count;
    @(posedge clk);
    model_pointer = (model_pointer + count) % Elements;
    model_dout = 3'(count);
    #(InputDelay);
  endtask

  function automatic logic [6:0] bubbled(input int count, input int seed_value);
    logic [6:0] code = selection(0, count);
    int position = seed_value % Elements;
    if (position < 0) position = -position;
    return code ^ (7'd1 << position);
  endfunction

  initial begin
    // reset
    repeat (3) @(posedge clk);
    #(InputDelay);
    rst_n = 1'b1;
    $display("dwa_tb: reset released at %0t ns", $time);

    // step through every code
    for (int pass = 0; pass < 8; pass++)
      for (int count = 0; count <= Elements; count++) apply(selection(0, (count + pass) % 8));

    // alternate the empty and the full code
    for (int i = 0; i < 200; i++) apply(selection(0, (i % 3 == 0) ? 0 : 7));
    for (int i = 0; i < 100; i++) apply(selection(0, (i % 2) * 7));
    $display("dwa_tb: %0d cycles after the sweep and the 0/7 runs", checked);

    // random thermometer codes
    for (int i = 0; i < 2000; i++) apply(selection(0, {$random(seed_random)} % 8));
    $display("dwa_tb: %0d cycles after the random codes", checked);

    // codes with a bubble
    for (int i = 0; i < 1000; i++)
      apply(bubbled({$random(seed_bubble)} % 8, $random(seed_bubble)));
    for (int i = 0; i < 500; i++) apply(7'($random(seed_bubble)));
    $display("dwa_tb: %0d cycles after the bubbled codes", checked);

    // reset in the middle of a run
    @(negedge clk);
    rst_n = 1'b0;
    model_pointer = 0;
    model_dout = 3'd0;
    @(posedge clk);
    #(InputDelay);
    rst_n = 1'b1;
    previous_count = -1;
    for (int i = 0; i < 300; i++) apply(selection(0, {$random(seed_random)} % 8));

    // report
    for (int count = 0; count <= Elements; count++)
      $display("dwa_tb: code %0d applied %0d times", count, code_seen[count]);
    $display("dwa_tb: %0d pointer wraps, %0d steps between 0 and 7, %0d bubbled codes",
             wraps, full_empty, bubbles);
    for (int count = 0; count <= Elements; count++)
      if (code_seen[count] == 0) $fatal(1, "dwa_tb: code %0d never applied", count);
    if (wraps == 0 || full_empty == 0 || bubbles == 0)
      $fatal(1, "dwa_tb: the stimulus missed wraps, 0/7 steps or bubbles");
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
