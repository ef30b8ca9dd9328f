# KUNRA

KUNRA is a rail-to-rail input, constant-gm buffer amplifier for the 3.3 V analog
supply of IHP SG13G2, built from sg13_hv devices, cap_cmim and rppd. It drives
a column SAR ADC and current-sense inputs as a unity-gain follower, with a
unity-gain bandwidth above 8 MHz into 2 pF held flat from rail to rail. It
works from 3.0 V to 3.6 V and from -20 C to 85 C, and has a serial test mode
that runs each input pair alone or copies a tenth of each tail current to the
atest pin. doc/datasheet.rst is its reference manual.

The input stage has complementary N and P pairs. A current switch steers the
tail current of the pair that is running out of headroom through a 1:3 mirror
into the other pair, so each pair carries a quarter of the single-pair current
where both conduct, and gm stays nearly constant over the common-mode range.
A folded-cascode summing stage and a Miller-compensated common-source output
stage follow.

```
 ibias ──► kunra_bias ── nbias ncas ntail ptail pbias pload, vswn vswp, ncc pcc
                │                 ▲
                ▼                 │ holds and forces on vswn and vswp
           kunra_testmux ─────────┘
                ▲     └── gcn gcp ──────────────┐
                │                               ▼
 inp, inn ─────────────────────────────► kunra_input ─ dn dp ─► kunra_summing ─ s1 ─► kunra_output ──► out
                │                        pairs, tails, switch,   folded cascode       CS, Cc, Rz
                │                        tail copies ─ tcn tcp ─► atest
           kunra_levelshift x4 (avdd)
                ▲
           kunra_testreg (dvdd) ◄── tm_rst_n tm_clk tm_din tm_upd ──► tm_dout
```

| Block | File | Contents |
|---|---|---|
| kunra_bias | spice/kunra_bias.spice | cascoded 10 uA reference diode, gate voltages for every source and cascode, replica switch references vswn and vswp, replica biases ncc and pcc of the tail-copy cascodes, and three one-unit bias lines of the logic alone (pidle for the shifters, nstarve and pstarve for the mux) |
| kunra_input | spice/kunra_input.spice, layout/kunra_input.py | N pair (16/4) and P pair (24/2), ten-unit tails, switches MSWN and MSWP, two 1:3 mirrors with limiters, one-tenth tail copies MTNC and MTPC with their cascodes; drawn, and simulated from its extracted layout |
| kunra_summing | spice/kunra_summing.spice | degenerated PMOS top mirror (14/0.6, 9 kOhm) with self-biased cascodes, 38 uA NMOS bottom sources and cascodes |
| kunra_output | spice/kunra_output.spice | NMOS common source at 100 uA, PMOS load, Cc = 1.2 pF cap_cmim, Rz about 4 kOhm rppd |
| kunra_levelshift | spice/kunra_levelshift.spice | one hv latch shifter per mode line from dvdd to avdd, inactive while avdd ramps without dvdd and cleared when dvdd drops |
| kunra_testmux | spice/kunra_testmux.spice | hv logic on avdd: a strong hold and a weak force (one or two tail units) on each switch reference, vswn and vswp, with nothing between a reference and its gates; hold then force, force released first, hold ended through a starved turn-off once the forced reference is back, interlock between the codes; copy cascode gates from ncc and pcc; every stack node has a restorer |
| kunra_testreg | rtl/kunra_testreg.sv | three-bit serial shift register and one-hot mode register on dvdd; `make rtl` writes its transistor netlist from the kit's standard cells to build/rtl/kunra_testreg.spice |
| kunra_core | spice/kunra.spice | the four analog blocks, the analog netlist of normal mode, with the sense ports, copy cascode gates, copy drains, switch references and logic bias lines brought out, for the benches of the amplifier |
| kunra_testcore | spice/kunra.spice | kunra_core with the level shifters and the test mux beside it, the mux's pulls on vswn and vswp: the netlist that ships, for the top, the test-mode benches and the latch bench; in normal mode it is kunra_core and four off devices |
| kunra | spice/kunra.spice | top level with the final port list: kunra_testcore with its sense ports on their rails and both copy drains on atest, and the test register |
| model | model/kunra.va | Verilog-A model (doc/model.rst), compiled by OpenVAF with `make model` |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 V to 3.6 V, 0 V | analog supply, avss is also the logic ground |
| dvdd | supply | 1.08 V to 1.32 V | test register supply |
| ibias | input | 10 uA into the pin | reference current from the system |
| inp, inn | input | avss to avdd | non-inverting and inverting inputs |
| out | output | 0.1 V to avdd-0.1 V at the four sign-off corners | amplifier output, 2 pF load |
| atest | analog | 0.5 V to 2.5 V | tail-current copy in test mode |
| tm_rst_n, tm_clk, tm_din, tm_upd | input | dvdd logic | test register reset, clock, serial data, update |
| tm_dout | output | dvdd logic | serial readback |

The codes, serial order, timing and tester procedure of the test mode are in
doc/test_mode.rst.

kunra_input has ports of its own beyond the signal path. Every current that a
row reads is taken at one of them, because extraction renumbers the devices
inside the block.

| Port | Function | Connected in kunra to |
|---|---|---|
| sense_swn, sense_swp | sources of the diode-side limiters, so they carry I(MSWN) and I(MSWP) | avdd, avss |
| sense_mp, sense_mn | sources of the output-side limiters of the two 1:3 mirrors | avdd, avss |
| sense_tn, sense_tp | sources of unit 0 of the N and P tails | avss, avdd |
| gcn, gcp | gates of the copy cascodes, which switch the copies | driven by kunra_testmux inside kunra_testcore |
| tcn, tcp | drains of the copy cascodes | atest |
| vswn, vswp | switch gates | the references of kunra_bias, with the holds and forces of kunra_testmux on them inside kunra_testcore |

## Results

The figures below come from `signoff run signoff/kunra.toml` and
`signoff run signoff/kunra_input.toml` in the last `.ci/run` on a clean clone,
at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C)
and ff_cold (3.6 V, -20 C). In signoff/kunra.toml the input stage is simulated
from its extracted layout (capacitance only) and the bias, summing and output
blocks from their schematics with estimated wire loads; signoff labels these
rows "on the schematic", because three of the four blocks have no layout. The
rows of signoff/kunra_input.toml are on the extracted input stage alone.
Offset uses 200 mismatch samples at ss_cold (the locked rows take the first 40) and tracking 40.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| GBW into 2 pF at 0.05 V, VDD/2, VDD-0.05 V | at least 8 MHz | 9.79 MHz | ss_hot, VDD/2 | input stage extracted |
| Phase margin at the same three common-modes | at least 55 deg | 77.9 deg | ff_cold, VDD/2 | input stage extracted |
| Least phase margin over the 64-point common-mode sweep | at least 55 deg | 76.6 deg | ff_cold | input stage extracted |
| GBW maximum over minimum, 0.05 V to VDD-0.05 V | at most 1.35 | 1.188 | tt | input stage extracted |
| GBW maximum over minimum, stretch | at most 1.1 | 1.188 (missed) | tt | input stage extracted |
| DC open-loop gain, 0.1 V to VDD-0.1 V | at least 65 dB | 89.2 dB | ss_hot | input stage extracted |
| Offset sigma at 0.1 V, VDD/2, VDD-0.1 V, 40 samples | at most 3 mV | 1.52, 1.58, 1.98 mV | ss_cold | input stage extracted |
| Offset sigma at 0.1 V, VDD/2, VDD-0.1 V, 200 samples (own rows) | at most 2.4 mV | 1.44, 1.75, 2.10 mV | ss_cold | input stage extracted |
| Follower DC error, 0.15 V to VDD-0.15 V, 40 samples | at most 12 mV | 4.53 mV | ss_cold, sample 11 | input stage extracted |
| Supply current, reference included, inputs 0.05 V, VDD/2 and VDD-0.05 V | at most 350 uA | 250.5 uA | tt | input stage extracted |
| Follower error on the 200 us ramp | at most 12 mV | 1.33 mV at tt, 1.41 mV worst | ff_cold | input stage extracted |
| Start-up after avdd ramps in 10 us | at most 20 us | 1.04 us | ss_cold | input stage extracted |
| Input-stage gm maximum over minimum (review R2) | at most 1.35 | 1.214 | tt | extracted |
| Mirror pole over highest GBW on the common-mode range (reviews R1, F2) | at least 5 | 5.41 | ff_cold | input stage extracted |
| Follower bandwidth, input 0.15 V to VDD-0.15 V (own row, review F5) | at least 8 MHz | 8.80 MHz | ss_hot, 0.15 V | input stage extracted |
| 9·f·g of the switch loop, references nominal and 50 mV inward (review R5) | at most 0.1 | 3.2e-5 | ff_cold | input stage extracted |
| I(MSWN) 5 us after a forced latched start (review R3) | at most 1 uA | 0.0049 uA | ss_hot | input stage extracted |
| Follower bandwidth against the loop bench (review R7) | at most 5 % | 0.84 % | tt | input stage extracted |
| gm(MO1)·Rz at VDD/2 (review R6) | at least 1.1 | 3.60 (4.35 at most) | ss_hot | input stage extracted |
| Smaller switch current at every operating point, each bench | at most 1 uA | 6.5e-4 uA | ss_hot, shifted | input stage extracted |
| Tail copy against its tail unit, pin 0.5 V to 2.5 V (N, P) | at most 5 % | 2.33 %, 0.66 % | ff_cold | input stage extracted |
| Test-pin current with both copies off | at most 1 nA | 6.2 pA | ss_hot | input stage extracted |
| LU.b and wide-line spacing, project's own script | 0 violations | 0 | drawn GDS | layout |
| DRC (kit deck) and LVS of kunra_input | 0 errors, match | 0, match | drawn GDS | layout |
| Model GBW against the transistors, three common-modes | at most 10 % | 2.53 % | ss_hot | model against input stage extracted |
| Model phase margin against the transistors (own row, review F10) | at most 5 deg | 2.12 deg | ff_cold | model against input stage extracted |
| Model slew rate against the transistors, each edge (own row, review F11) | at most 10 % | 3.30 % | ff_cold | model against input stage extracted |
| Test register bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | RTL |
| Register flow: routing violations, setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 39.1 ns, 0.146 ns | OpenROAD | routed register |
| Switch path through every test-mode code change from 1 us before dvdd arrives, 0.05 V and VDD/2 (own rows) | at most 11 uA | 10.71 uA | ff_cold | input stage extracted |
| Switch path through every test-mode code change from 1 us before dvdd arrives, VDD-0.05 V (own row) | at most 11 uA | 10.14 uA | ff_cold | input stage extracted |
| Switch path while dvdd comes up with tm_rst_n high (own rows, review F8) | at most 11 uA | 10.14 uA | ff_cold, VDD-0.05 V | input stage extracted |
| Clamp on the bench's reference, every test-mode deck (own rows, review F7) | at most 1 nA | 0.021 nA | ss_hot | input stage extracted |
| Leakage of the four mux pulls into vswn and vswp in normal mode (own row, review R19) | at most 1 nA | 0.028 nA | ss_hot | schematic |
| Mode lines and tm_dout with dvdd absent (own row, review F9) | at most 0.2 V | 0.014 V | ff_cold | register at transistor level |
| Test-pin copy error, pin 0.5 V to 2.5 V, stretch | at most 5 % | 2.33 % | ff_cold | input stage extracted |

In the upper part of the input range, where the P tail is steered into the N
pair, the supply current is higher than at those three inputs and close to
that of code 001 in the test mode table.

Against the schematic of the input stage (`signoff sim signoff/kunra.toml loop
offset --schematic`), the extracted core lowers GBW by 0.5 % to 1.8 % and
phase margin by up to 1.1 deg. The offset sigma at ss_cold came out 1.44,
1.87 and 2.36 mV on the schematic against 1.78, 2.20 and 2.63 mV extracted.
Extraction renumbers the devices, so the two runs draw different samples. With
two more draws of 40 (`--seed 2` and `--seed 3`) the sigma at VDD-0.1 V was
2.29 and 3.43 mV extracted and 2.70 and 2.46 mV on the schematic, so the
figure at VDD-0.1 V sits within the spread of a 40-sample estimate of the
limit.

The rows that are not met are listed in signoff/pending, which CI prints.
The test-mode decks start from zero supplies and run on gear of the second
order with a truncation tolerance of their own and a clamp on the bench's
reference source (Design notes, section Test-mode decks on gear). doc/datasheet.rst gives
every figure at every corner. doc/crossings.rst holds the runs at the
crossings of the ranges, outside CI.

## Layout

![Drawn input stage](doc/kunra_input_layout.png)

layout/kunra_input.py places the kit's SG13_dev PCells one at a time and
writes build/layout/kunra_input.gds (53.1 um by 119.1 um). From the bottom:
the NMOS limiters, MSWN beside the NMOS 1:3 mirror, the N tail array with its
copy unit and cascode, the N pair and the P pair in common centroid (ABBA over
BAAB, dummies at the row ends), the P pair in its own n-well tied to tp, then
in the avdd well the P tail array with its copy, MSWP beside the PMOS 1:3
mirror, and the PMOS limiters. Each 1:3 mirror is drawn as eight identical
half units and its limiters as eight identical units, each set in one row
in the order O O O D D O O O (D on the diode side, O on the output side)
between two dummies, so the ratio is exact and both sides share one centroid.
Substrate ties run between the rows. Metal2 buses run over the rows, Metal3
trunks on the left join the rows, every port is labelled on metal and tn and
tp carry text labels for the benches that probe them.

## Running

The kit must be installed under `$PDK_ROOT` (default /opt/pdk) with
`PDK=ihp-sg13g2`, and ngspice 45, KLayout's DRC deck of the kit, Magic,
Netgen, OpenVAF, Icarus Verilog, Yosys (with read_slang), OpenROAD and
signoff must be on the path, with OpenROAD-flow-scripts in `$FLOW_HOME`
(default /opt/orfs/flow). The Python packages, the klayout module among them,
are listed in requirements.txt. `make sim` and `make test` first run `make
setup` (scripts/setup.sh), which installs patch, rsync and Icarus Verilog from
the distribution where they are missing and the packages of requirements.txt
into the interpreter that make uses (`PYTHON`, by default the python3 on the
path). `make sim` was run from a clean clone in a fresh virtual environment
with an empty HOME and wrote the curves in doc/ in about 6 minutes; `make test`
was run the same way as the CI run below.

| Command | Action |
|---|---|
| `make layout` | builds build/layout/kunra_input.gds from layout/kunra_input.py |
| `make rtl` | synthesises the test register with Yosys and writes build/rtl/kunra_testreg.spice |
| `make model` | compiles model/kunra.va with OpenVAF into build/model/kunra.osdi |
| `make logic` | the register's self-checking bench and reset test in Icarus |
| `make flow` | the register through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make layout-png` | also writes doc/kunra_input_layout.png |
| `make setup` | the distribution's tools and the Python packages that the other targets use |
| `make sim` | setup, then the benches of the datasheet curves at tt, then writes the PNGs in doc/ |
| `make test` | setup, then pytest, then the layout and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make datasheet` | the datasheet benches at four corners, then doc/datasheet_tables.rst and doc/model_tables.rst from them and the last signoff run |
| `make crossings` | the short benches at the crossings of the ranges (doc/crossings.rst), outside CI |
| `make model-records` | the follower's 12-bit settling and small-step settling from the model at four corners (doc/model.rst), outside CI |
| `make offset-split` | offset sigma of each device group alone, 200 samples at ss_cold, into records/offset_split.txt, outside CI |
| `make modes-matrix` | every code-to-code change of the test mode at transistor level at four corners (doc/test_mode.rst), outside CI |

CI runs `.ci/run`, which installs the distribution's tools and the Python
packages that it uses, runs `make test`, and ends by printing the CPU time
that it used, which must stay under 100 CPU-minutes so that CI fits a machine
with two cores. `make test` runs signoff two benches at a time (JOBS in the
Makefile), as such a machine would. The last two runs on a clean clone, each in
a fresh virtual environment with an empty HOME and nothing else on this
machine, passed on the same circuits and took 104.8 CPU-minutes in 53.7
minutes and 127.8 CPU-minutes in 64.1 minutes, so the budget is missed and
stays on the pending list; the twelve modes decks took 63.4 and 69.5 of them
(Design notes, section CPU time of CI).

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
and supply current is read from a transient. Benches that read currents
instance kunra_core with a 0 V source on each sense port. The benches of the
amplifier run on kunra_core, the analog netlist of normal mode, which differs
from what ships only by the four off pulls of the test mux on vswn and vswp,
whose leakage row testmux_pull_leak holds at every corner: with the shifters
and the mux in the netlist, gmin and source stepping move the logic nodes and
the pulls conduct on the way, and the operating point failed at tt and
ss_cold where kunra_core converges (design review, R19). The netlist that
ships runs whole in the ramp, idd and power-up benches and the test-mode
decks, which start from zero supplies, and in the latch bench (normal mode,
dvdd at 1.2 V, the mode lines at the register's reset levels). Every bench that
takes a figure from an operating point or a DC sweep also writes both switch
currents at each of its points and prints the largest of the smaller one as
switch_state_ua, and the simulator runs with `rshunt=1e12`, which lets every
operating point converge without ngspice's transient fallback
(doc/design_notes.rst). The bias, summing and output blocks carry estimated
wire loads (the kit's cparasitic), and the kit computes their junction areas
from w, l and ng. The input stage carries the capacitance and junction areas
extracted from its layout.

| Bench | Figures |
|---|---|
| loop | GBW and phase margin at 0.05 V, VDD/2 and VDD-0.05 V, gm(MO1)·Rz |
| cmsweep | GBW ratio and least phase margin over 64 common-modes, transition points, 9·f·g, pair currents |
| dcgain | least DC gain from 0.1 V to VDD-0.1 V |
| offset | signed offset at 0.1 V, VDD/2 and VDD-0.1 V, from one dc sweep |
| track | worst follower DC error from 0.15 V to VDD-0.15 V |
| idd | supply current at three input levels |
| ramp | follower error on a 0 to VDD ramp in 200 us |
| powerup | settling after avdd ramps up in 10 us, input at three levels |
| latch | switch currents 5 us after a forced start in the latched state |
| stage | summing mirror pole at the bottom rail over the highest GBW, taken at both rails, VDD/2 and the gm peak of each half of the range |
| inputgm | input-stage gm over common-mode, the block biased by kunra_bias and loaded by kunra_summing, and each pair's gm/Id at VDD/2 with its exponent of gm against current (signoff/kunra_input.toml) |
| copy | each tail copy against its tail unit with the pin held from 0.5 V to 2.5 V, cascode gates on their biases, then the pin current with both gates off |
| rules | violations of LU.b and of the wide-line spacing in the drawn GDS, from layout/rules.py |
| shifted | switch transitions with both references moved 50 mV inward |
| follower | closed-loop bandwidth of the follower with the input at 0.1 V, 0.15 V, VDD/2, VDD-0.15 V and VDD-0.1 V |
| method | closed-loop bandwidth of the follower at VDD/2 against the one the loop bench predicts |
| step | slew and 12-bit settling of the follower on full-scale steps, settling and overshoot of a 0.1 V step (datasheet only) |
| noise | input-referred noise density from .noise at three common-modes (datasheet only) |
| psrr | supply rejection from avdd and avss and common-mode rejection against frequency (datasheet only) |
| swing | output range over which an inverting stage of gain -1 keeps its small-signal gain within 1 % of its mid-supply value (datasheet only) |
| model | Verilog-A model against the transistor loop bench at three common-modes (GBW and phase margin) and against the step bench (slew of both full-scale edges), parameters from the blocks and the step bench (command bench, kunra/model.py) |
| logic | failures of the register's self-checking bench and unknown outputs after reset, Icarus (command bench, rtl/logic.py) |
| flow | routing violations and worst setup and hold slack of the register through the stock OpenROAD flow (command bench, flow/flow.py) |
| testreg | the register at transistor level loading 001 and 100, with dvdd absent |
| testmux | level shifters and mux from kit cells on dvdd, the pulls reaching the references through 0 V sources: rest without dvdd, delays, static current, order of holds and forces, interlock, reference and copy gate levels in every code, leakage of the pulls in normal mode |
| modes_low, modes_mid, modes_high | the register at transistor level through the changes that move the analog, one deck per common-mode (kunra/stimulus.py types out the tester sequence) |
| testpin | each tail copy at atest against its tail unit, pin 0.5 V to 2.5 V, register acting |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| swapped_switch_references | vswn and vswp swapped in the kunra_input instance of kunra_core | row switch_state_loop (both switches conduct at VDD/2; the GBW rows still pass) |
| nulling_resistor_inverse_gm | Rz sized to 1/gm(MO1), about 1 kOhm; the model's rz follows it | row nulling_resistor |
| layout_mirror_diode | the two diode half units of the NMOS 1:3 mirror drawn with their drains on tn | LVS of signoff/kunra_input.toml |
| logic_shift_reversed | the shift register fills from its top bit, so a code lands reversed | row logic_bench |

## Documents

- doc/design_review.rst: findings of the plan's reviews and the test or run that covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: the short benches at the crossings of the ranges.
- doc/datasheet.rst: the reference manual, with the electrical table at every corner.
- doc/test_mode.rst: codes, register, serial timing, shifters, mux and tester procedure.
- doc/model.rst: the Verilog-A model, its parameters and its records.
