`include "constants.vams"
`include "disciplines.vams"

module kunra_model(inp, inn, out, avdd, avss);
inout inp, inn, out, avdd, avss;
electrical inp, inn, out, avdd, avss;
electrical s1, z;

// input stage, one value per region
parameter real gm_low = 110u from (0:inf);
parameter real gm_mid = 92u from (0:inf);
parameter real gm_high = 98u from (0:inf);
parameter real slew_low = 30u from (0:inf);
parameter real slew_mid = 19u from (0:inf);
parameter real slew_high = 35u from (0:inf);
parameter real offset_low = 0;
parameter real offset_mid = 0;
parameter real offset_high = 0;
parameter real cin_low = 0.2p from [0:inf);
parameter real cin_mid = 0.2p from [0:inf);
parameter real cin_high = 0.2p from [0:inf);

// region transitions
parameter real center_low = 1.0;
parameter real center_high = 2.3;
parameter real width_low = 0.05 from (0:inf);
parameter real width_high = 0.05 from (0:inf);
parameter real bump_low = 0;
parameter real bump_high = 0;

// first-stage output node
parameter real r1 = 7M from (0:inf);
parameter real c1 = 0.2p from [0:inf);

// compensation
parameter real cc = 1p from (0:inf);
parameter real rz = 4k from [0:inf);
parameter real cf = 0 from [0:inf);

// output stage
parameter real gm2 = 1m from (0:inf);
parameter real iq = 100u from (0:inf);
parameter real r2 = 100k from (0:inf);
parameter real c2 = 0.4p from [0:inf);
parameter real knee_low = 0.15 from (0:inf);
parameter real knee_high = 0.15 from (0:inf);
parameter real inversion = 3;

real vcm, spread, share_low, share_high, gm1, limit, offset, cin;
real vid, rest, drive, conducting, isink, isource;

analog begin
  // region blend
  // the n switch follows the higher input through tn and the p switch the lower through tp,
  // so a large input difference moves each transition with its own input. spread is half the
  // difference, rounded off by 1 mV so that it stays smooth through zero
  vcm = (V(inp, avss) + V(inn, avss)) / 2;
  spread = sqrt(V(inp, inn) * V(inp, inn) / 4 + 1e-6);
  share_low = 1 / (1 + exp(-(vcm + spread - center_low) / width_low));
  share_high = 1 / (1 + exp(-(vcm - spread - center_high) / width_high));

  gm1 = gm_low + (gm_mid - gm_low) * share_low + (gm_high - gm_mid) * share_high
      + 4 * bump_low * share_low * (1 - share_low)
      + 4 * bump_high * share_high * (1 - share_high);
  limit = slew_low + (slew_mid - slew_low) * share_low + (slew_high - slew_mid) * share_high;
  offset = offset_low + (offset_mid - offset_low) * share_low
         + (offset_high - offset_mid) * share_high;
  cin = cin_low + (cin_mid - cin_low) * share_low + (cin_high - cin_mid) * share_high;

  // first stage
  // a positive input pulls s1 down, and s1 rests at 0 V
  vid = V(inp, inn) + offset;
  I(s1, avss) <+ limit * tanh(gm1 * vid / limit);
  I(s1, avss) <+ V(s1, avss) / r1 + c1 * ddt(V(s1, avss));
  I(inp, avss) <+ ddt(cin * V(inp, avss));
  I(inn, avss) <+ ddt(cin * V(inn, avss));

  // miller compensation
  I(s1, z) <+ V(s1, z) / rz;
  I(z, out) <+ cc * ddt(V(z, out));
  I(s1, out) <+ cf * ddt(V(s1, out));

  // output stage
  // MO1 follows the EKV interpolation from weak to strong inversion about its quiescent point
  rest = max(inversion, 0) + ln(1 + exp(-abs(inversion)));
  drive = inversion + gm2 * V(s1, avss) * rest * (1 + exp(-inversion)) / (2 * iq);
  conducting = (max(drive, 0) + ln(1 + exp(-abs(drive)))) / rest;
  isink = iq * conducting * conducting * tanh(V(out, avss) / knee_low);
  isource = iq * tanh(V(avdd, out) / knee_high);
  I(out, avss) <+ isink - isource + (V(out, avss) - V(avdd, avss) / 2) / r2;
  I(out, avss) <+ c2 * ddt(V(out, avss));
end

endmodule
