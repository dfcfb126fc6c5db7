`timescale 1ns / 1ps

module ct_ctrl_tb;

  // longer than any path of the gate netlist, so every output has settled when it is read
  localparam time SETTLE = 20ns;
  localparam int OUTPUTS = 25;

  logic dly0, dly1, dly_en, thr0, thr1, thr2, thr3, thr4, thr5;
  wire tap1, tap2, tap3, byp, bypb;
  wire t0, t1, t2, t3, t4, t5, t6;
  wire tb0, tb1, tb2, tb3, tb4, tb5, tb6;
  wire b0, b1, b2, bb0, bb1, bb2;

  ct_ctrl dut (
    .dly0(dly0), .dly1(dly1), .dly_en(dly_en),
    .thr0(thr0), .thr1(thr1), .thr2(thr2), .thr3(thr3), .thr4(thr4), .thr5(thr5),
    .tap1(tap1), .tap2(tap2), .tap3(tap3), .byp(byp), .bypb(bypb),
    .t0(t0), .t1(t1), .t2(t2), .t3(t3), .t4(t4), .t5(t5), .t6(t6),
    .tb0(tb0), .tb1(tb1), .tb2(tb2), .tb3(tb3), .tb4(tb4), .tb5(tb5), .tb6(tb6),
    .b0(b0), .b1(b1), .b2(b2), .bb0(bb0), .bb1(bb1), .bb2(bb2)
  );

  // bit n of an output word is the port names[n]
  wire [OUTPUTS-1:0] outputs = {
    bb2, bb1, bb0, b2, b1, b0,
    tb6, tb5, tb4, tb3, tb2, tb1, tb0,
    t6, t5, t4, t3, t2, t1, t0,
    bypb, byp, tap3, tap2, tap1
  };

  string names [OUTPUTS] = '{
    "tap1", "tap2", "tap3", "byp", "bypb",
    "t0", "t1", "t2", "t3", "t4", "t5", "t6",
    "tb0", "tb1", "tb2", "tb3", "tb4", "tb5", "tb6",
    "b0", "b1", "b2", "bb0", "bb1", "bb2"
  };

  int failures = 0;
  int unknowns = 0;
  int vectors = 0;

  // reference model
  // A code packs the inputs as {thr5..thr0, dly_en, dly1, dly0}.
  function automatic logic [OUTPUTS-1:0] expected(input logic [8:0] code);
    logic [2:0] taps;
    logic [6:0] therm;
    logic enable;
    logic [2:0] fine;

    enable = code[2];
    fine = code[5:3];

    case ({enable, code[1:0]})
      3'b101:  taps = 3'b001;
      3'b110:  taps = 3'b010;
      3'b111:  taps = 3'b100;
      default: taps = 3'b000;
    endcase

    case (code[8:6])
      3'd0: therm = 7'b0000000;
      3'd1: therm = 7'b0000001;
      3'd2: therm = 7'b0000011;
      3'd3: therm = 7'b0000111;
      3'd4: therm = 7'b0001111;
      3'd5: therm = 7'b0011111;
      3'd6: therm = 7'b0111111;
      3'd7: therm = 7'b1111111;
    endcase

    return {~fine, fine, ~therm, therm, enable, ~enable, taps};
  endfunction

  task automatic apply(input logic [8:0] code);
    {thr5, thr4, thr3, thr2, thr1, thr0, dly_en, dly1, dly0} = code;
    #SETTLE;
  endtask

  task automatic check(input string label, input logic [8:0] code);
    logic [OUTPUTS-1:0] want;
    want = expected(code);
    for (int n = 0; n < OUTPUTS; n++) begin
      if ($isunknown(outputs[n])) begin
        unknowns++;
        $display("UNKNOWN %s code %03h: %s is %b", label, code, names[n], outputs[n]);
      end else if (outputs[n] !== want[n]) begin
        failures++;
        $display("FAIL %s code %03h: %s is %b, expected %b", label, code, names[n], outputs[n], want[n]);
      end
    end
  endtask

  initial begin
    // power-up: every input unknown
    apply('x);
    if (!$isunknown(outputs)) begin
      failures++;
      $display("FAIL power-up: every output is known while every input is x, so this run cannot see x");
    end

    // reset state: dly_en low, both codes 0
    apply(9'd0);
    check("reset", 9'd0);

    // default operating state from power-up: delay code 2 enabled, threshold code 32
    apply('x);
    apply({6'd32, 1'b1, 2'd2});
    check("default", {6'd32, 1'b1, 2'd2});

    // every input vector
    for (int code = 0; code < 512; code++) begin
      apply(9'(code));
      check("sweep", 9'(code));
      vectors++;
    end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
