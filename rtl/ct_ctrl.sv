module ct_ctrl (
  input  logic dly0,
  input  logic dly1,
  input  logic dly_en,
  input  logic thr0,
  input  logic thr1,
  input  logic thr2,
  input  logic thr3,
  input  logic thr4,
  input  logic thr5,
  output logic tap1,
  output logic tap2,
  output logic tap3,
  output logic byp,
  output logic bypb,
  output logic t0,
  output logic t1,
  output logic t2,
  output logic t3,
  output logic t4,
  output logic t5,
  output logic t6,
  output logic tb0,
  output logic tb1,
  output logic tb2,
  output logic tb3,
  output logic tb4,
  output logic tb5,
  output logic tb6,
  output logic b0,
  output logic b1,
  output logic b2,
  output logic bb0,
  output logic bb1,
  output logic bb2
);

  logic [1:0] delay;
  logic [2:0] coarse;
  logic [3:1] tap;
  logic [6:0] therm;

  assign delay  = {dly1, dly0};
  assign coarse = {thr5, thr4, thr3};

  // delay capacitor select, one-hot while the delay path is enabled; code 0 adds none
  always_comb begin
    for (int n = 1; n < 4; n++) tap[n] = dly_en && (delay == 2'(n));
  end

  assign {tap3, tap2, tap1} = tap;

  // bypb, t3 and b0 to b2 equal inputs; synthesis gives each a buffer so that no port is tied to another
  assign byp  = ~dly_en;
  assign bypb = dly_en;

  // thermometer of the three msbs
  always_comb begin
    for (int n = 0; n < 7; n++) therm[n] = coarse > 3'(n);
  end

  assign {t6, t5, t4, t3, t2, t1, t0}       = therm;
  assign {tb6, tb5, tb4, tb3, tb2, tb1, tb0} = ~therm;

  // binary lsbs
  assign {b2, b1, b0}    = {thr2, thr1, thr0};
  assign {bb2, bb1, bb0} = ~{thr2, thr1, thr0};

endmodule
