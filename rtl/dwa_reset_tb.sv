// DWA reset test

`timescale 1ns / 1ps

module dwa_reset_tb;

  localparam real Period = 15.625;
  localparam real InputDelay = 1.0;
  localparam int Cycles = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] thermo = 7'bxxxxxxx;
  logic [6:0] sel;
  logic [2:0] dout;

  dwa dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .thermo (thermo),
    .sel    (sel),
    .dout   (dout)
  );

  int unknown_outputs = 0;
  int checked_bits = 0;
  logic [6:0] codes[Cycles] = '{7'h00, 7'h7f, 7'h01, 7'h03, 7'h07, 7'h0f, 7'h1f, 7'h3f,
                                7'h7f, 7'h00, 7'h05, 7'h7f, 7'h3f, 7'h11, 7'h01, 7'h00};

  always #(Period / 2) clk = ~clk;

  // count unknown bits of both outputs
  task automatic examine(input string moment);
    for (int i = 0; i < 7; i++) if ($isunknown(sel[i])) unknown_outputs++;
    for (int i = 0; i < 3; i++) if ($isunknown(dout[i])) unknown_outputs++;
    checked_bits += 10;
    if ($isunknown({sel, dout})) $display("dwa_reset: unknown output %s: sel %b dout %b", moment, sel, dout);
  endtask

  initial begin
    // hold reset with the clock running and the flash undecided
    repeat (4) @(posedge clk);
    #(InputDelay);
    thermo = 7'h00;
    @(negedge clk);
    $display("dwa_reset: in reset at %0t ps: sel %b dout %b", $time, sel, dout);
    examine("in reset");

    // release between edges, then look just before and after every edge
    @(posedge clk);
    #(InputDelay);
    rst_n = 1'b1;
    $display("dwa_reset: reset released at %0t ps", $time);
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      thermo = codes[cycle];
      #(Period - InputDelay - 0.5);
      examine("before an edge");
      @(posedge clk);
      #(InputDelay - 0.1);
      examine("after an edge");
      #(0.1);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checked_bits = %0d", checked_bits);
    $finish;
  end

endmodule
