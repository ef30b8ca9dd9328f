`include "constants.vams"
`include "disciplines.vams"

module kunra_model(inp, inn, out, avdd, avss);
inout inp, inn, out, avdd, avss;
electrical inp, inn, out, avdd, avss;
electrical s1, z, lag, mirrored;

// input stage, one value per region
parameter real gm_low = 110u from (0:inf);
parameter real gm_mid = 92u from (0:inf);
parameter real gm_high = 98u from (0:inf);
parameter real offset_low = 0;
parameter real offset_mid = 0;
parameter real offset_high = 0;
parameter real cin_low = 0.2p from [0:inf);
parameter real cin_mid = 0.2p from [0:inf);
parameter real cin_high = 0.2p from [0:inf);
parameter real pole_low = 150M from (0:inf);
parameter real pole_mid = 110M from (0:inf);
parameter real pole_high = 160M from (0:inf);
parameter real mirror_low = 90M from (0:inf);
parameter real mirror_mid = 110M from (0:inf);
parameter real mirror_high = 120M from (0:inf);

// first-stage current limits for a rising and a falling output
parameter real slew_rise = 20u from (0:inf);
parameter real slew_fall = 17u from (0:inf);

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

real vcm, spread, share_low, share_high, gm1, offset, cin, pole, mirror;
real vid, limit, stage, rest, drive, conducting, isink, isource;

// the lag and mirrored nodes carry the first-stage current as a voltage across
// this resistance, so that the simulator's voltage tolerances see volts, not microamperes
localparam real scale = 10k;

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
  offset = offset_low + (offset_mid - offset_low) * share_low
         + (offset_high - offset_mid) * share_high;
  cin = cin_low + (cin_mid - cin_low) * share_low + (cin_high - cin_mid) * share_high;
  pole = pole_low + (pole_mid - pole_low) * share_low + (pole_high - pole_mid) * share_high;
  mirror = mirror_low + (mirror_mid - mirror_low) * share_low + (mirror_high - mirror_mid) * share_high;

  // first stage
  // a positive input pulls s1 down and the output up, and s1 rests at 0 V
  vid = V(inp, inn) + offset;
  if (vid > 0)
    limit = slew_rise;
  else
    limit = slew_fall;
  stage = limit * tanh(gm1 * vid / limit);

  // lag of the pairs and of the cascode nodes, then the summing mirror on half of the signal
  I(lag, avss) <+ V(lag, avss) / scale - stage;
  I(lag, avss) <+ ddt(V(lag, avss)) / (2 * `M_PI * pole * scale);
  I(mirrored, avss) <+ V(mirrored, avss) / scale - V(lag, avss) / scale;
  I(mirrored, avss) <+ ddt(V(mirrored, avss)) / (2 * `M_PI * mirror * scale);
  I(s1, avss) <+ (V(lag, avss) + V(mirrored, avss)) / (2 * scale);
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
