# KUNRA

KUNRA is a rail-to-rail input, constant-gm buffer amplifier for the 3.3 V analog
supply of IHP SG13G2, built from sg13_hv devices, cap_cmim and rppd. It drives
a column SAR ADC and current-sense inputs as a unity-gain follower, with a
unity-gain bandwidth above 8 MHz into 2 pF held flat from rail to rail. It
works from 3.0 V to 3.6 V and from -20 C to 85 C.

The input stage has complementary N and P pairs. A current switch steers the
tail current of the pair that is running out of headroom through a 1:3 mirror
into the other pair, so each pair carries a quarter of the single-pair current
where both conduct, and gm stays nearly constant over the common-mode range.
A folded-cascode summing stage and a Miller-compensated common-source output
stage follow.

```
 avdd ────────┬──────────────────┬──────────────────────┬───────────
              │                  │                      │
 ibias ──► kunra_bias ── nbias ncas ntail ptail pbias pload ─────┐
              │ vswn vswp        │                      │       │
              ▼                  ▼                      ▼       ▼
 inp ──► kunra_input ─ dn1 dn2 ─► kunra_summing ── s1 ──► kunra_output ──► out
 inn ──► N and P pairs,  dp1 dp2 ─► folded cascode,       CS, Cc, Rz
         tails, switch            degenerated mirror
 avss ────────────────────────────────────────────────────────────
```

| Block | File | Contents |
|---|---|---|
| kunra_bias | spice/kunra_bias.spice | cascoded 10 uA reference diode, gate voltages for every source and cascode, replica switch references vswn and vswp |
| kunra_input | spice/kunra_input.spice | N pair (12/4) and P pair (24/2), ten-unit tails, switches MSWN and MSWP, two 1:3 mirrors with limiters |
| kunra_summing | spice/kunra_summing.spice | degenerated PMOS top mirror with self-biased cascodes, 35 uA NMOS bottom sources and cascodes |
| kunra_output | spice/kunra_output.spice | NMOS common source at 100 uA, PMOS load, Cc = 1.0 pF cap_cmim, Rz about 4 kOhm rppd |
| kunra | spice/kunra.spice | top level with the final port list |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 V to 3.6 V, 0 V | analog supply, avss is also the logic ground |
| dvdd | supply | 1.08 V to 1.32 V | test register supply |
| ibias | input | 10 uA into the pin | reference current from the system |
| inp, inn | input | avss to avdd | non-inverting and inverting inputs |
| out | output | 0.1 V to avdd-0.1 V | amplifier output, 2 pF load |
| atest | analog | 0.5 V to 2.5 V | tail-current copy in test mode |
| tm_rst_n, tm_clk, tm_din, tm_upd | input | dvdd logic | test register reset, clock, serial data, update |
| tm_dout | output | dvdd logic | serial readback |

The test register, level shifters and test mux are not built yet, so dvdd,
atest and the tm_* ports are present on kunra and unconnected inside. Their
rules are in doc/test_mode.rst.

## Results

All figures below come from the schematic (no layout is extracted yet), from
`signoff run signoff/kunra.toml` (verdict SIGNOFF OPEN), the run that `make test`
and CI make, at the
corners tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and
ff_cold (3.6 V, -20 C). Offset and tracking use 40 mismatch samples at ss_cold.

| Row | Limit | Worst | Where |
|---|---|---|---|
| GBW into 2 pF at 0.05 V, VDD/2, VDD-0.05 V | at least 8 MHz | 11.1 MHz | ss_hot, VDD/2 |
| Phase margin at the same three common-modes | at least 55 deg | 74.5 deg | ff_cold, 0.05 V |
| Least phase margin over the 64-point common-mode sweep | at least 55 deg | 72.6 deg | ff_cold |
| GBW maximum over minimum, 0.05 V to VDD-0.05 V | at most 1.35 | 1.22 | ss_cold |
| GBW maximum over minimum, stretch | at most 1.1 | 1.22 (missed) | ss_cold |
| DC open-loop gain, 0.1 V to VDD-0.1 V | at least 65 dB | 89.6 dB | ss_hot |
| Offset sigma at 0.1 V, VDD/2, VDD-0.1 V, 40 samples | at most 3 mV | 1.37, 1.97, 2.45 mV | ss_cold |
| Follower DC error, 0.15 V to VDD-0.15 V, 40 samples | at most 12 mV | 7.9 mV | ss_cold |
| Supply current, reference included | at most 350 uA | 238 uA | tt |
| Follower error on the 200 us ramp | at most 12 mV | 1.19 mV at tt, 1.31 mV worst | ff_cold |
| Start-up after avdd ramps in 10 us | at most 20 us | 1.03 us | ss_cold |
| Mirror pole over highest GBW (review R1) | at least 5 | 5.28 | ff_cold |
| Input-stage gm maximum over minimum (review R2) | at most 1.35 | 1.25 | ff_cold |
| 9·f·g of the switch loop, references nominal and 50 mV inward (review R5) | at most 0.1 | below 1e-6 | ss_hot |
| I(MSWN) 5 us after a forced latched start (review R3) | at most 1 uA | below 1e-16 uA | ss_hot |
| Follower bandwidth against the loop bench (review R7) | at most 5 % | 0.81 % | tt |

Rows that are not met or whose part is not built yet are listed in
signoff/pending, which CI prints. At most benches and corners the operating
point is found only by ngspice's transient fallback, which signoff prints as a
note; doc/design_notes.rst describes it.

## Running

The kit must be installed under `$PDK_ROOT` (default /opt/pdk) with
`PDK=ihp-sg13g2`, and ngspice 45 and signoff must be on the path. The Python
packages are listed in requirements.txt.

| Command | Action |
|---|---|
| `make sim` | follower on a slow rail-to-rail ramp and GBW against input common-mode at tt, writes doc/ramp_tt.png and doc/gbw_cm_tt.png |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

`signoff` is the project's sign-off tool and is required to run the tests. It
supplies the models, corners, seeds and cells to every bench, judges each
figure against the specification, and ends with a verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

![Follower on a 0 to 3.3 V ramp at tt](doc/ramp_tt.png)

![GBW and phase margin against input common-mode at tt](doc/gbw_cm_tt.png)

## Benches

Every bench is a plain ngspice deck in benches/, post-processed by
`python3 -m kunra.post BENCH` with the measurements in kunra/measure.py. The
amplifier is measured with its loop broken at inn by a series source that
carries vdd/2 - vcm and the AC stimulus, so the output sits at mid-supply and
drives the real inverting input. Inputs come through 1 kOhm, the load is 2 pF,
and supply current is read from a transient. Every block carries estimated
wire loads (the kit's cparasitic), and the kit computes junction areas from w,
l and ng (an operating-point print of the schematic at tt, from a scratch deck,
shows cjd = 1.46 fF and cjs = 2.92 fF
on MN1 at VDD-0.05 V).

| Bench | Figures |
|---|---|
| loop | GBW and phase margin at 0.05 V, VDD/2 and VDD-0.05 V |
| cmsweep | GBW ratio and least phase margin over 64 common-modes, transition points, 9·f·g, pair currents |
| dcgain | least DC gain from 0.1 V to VDD-0.1 V |
| offset | signed offset at 0.1 V, VDD/2 and VDD-0.1 V |
| track | worst follower DC error from 0.15 V to VDD-0.15 V |
| idd | supply current at three input levels |
| ramp | follower error on a 0 to VDD ramp in 200 us |
| powerup | settling after avdd ramps up in 10 us, input at three levels |
| latch | switch currents 5 us after a forced start in the latched state |
| stage | input-stage gm over common-mode, summing mirror pole over the highest GBW |
| shifted | switch transitions with both references moved 50 mV inward |
| follower | closed-loop bandwidth of the follower against the loop bench |

## Documents

- doc/design_review.rst: findings of the plan's reviews and the test or run that covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/test_mode.rst: codes, serial order and safety rules of the test mode.
