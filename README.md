# midband-rx

midband-rx is a hard macro for full-duplex Wi-Fi 6/6E radios on IHP SG13G2: a current-mode I/Q
receiver channel tuned from 5.2 to 6.8 GHz. It sits behind an electrical-balance duplexer, gives at
least 26 dB of conversion gain into a 40 MHz baseband, and filters the baseband with a
second-order filtering TIA so that transmitter leakage 200 MHz away is rejected. Two more
baseband modes, 20 MHz (BW20) for 40 MHz channels and 80 MHz (BW80) for 160 MHz channels, switch
the same TIA's capacitors and compensation. It runs from 1.2 V ±10% over -40 to 85 C.

```
             L_sh (Q 15, off core)
RF ──pad──┬──||──[lnta_fb]── v1 ──┬──[lnta_gm I]──||── rf_i ──[mixer_sb I]══ bbi± ──[tia I]══ BBI_P/N
          ⏚                       └──[lnta_gm Q]──||── rf_q ──[mixer_sb Q]══ bbq± ──[tia Q]══ BBQ_P/N
LOI_P/N ──[lo_pre ×2]──[lo_drv ×2]──||──> mixer I gates (biased at VGB)   TST_P/N ──[test_path I]──> bbi±
LOQ_P/N ──[lo_pre ×2]──[lo_drv ×2]──||──> mixer Q gates (biased at VGB)   TST_P/N ──[test_path Q]──> bbq±
IREF ──[bias]──> inverter, OTA and sink currents, VGB, VICM and VOCM
TEST, BW[1:0], CLK, RST_N ──[rx_ctrl]──> LO_EN, TST_EN, BW20, BW80
```

The RF pin is matched to 50 Ω by a resistive-feedback inverter (lnta_fb). It drives separate I and
Q inverter transconductors (lnta_gm), each AC-coupled to its own single-balanced passive mixer.
Each mixer commutates its RF current into the virtual ground of a second-order filtering TIA: one
fully differential two-stage Miller OTA whose feedback network (R_F with C1 from its own output,
C2 from the opposite output and C3 to ground at the input) gives 40 dB/decade roll-off, with ω0
set by C_in = C1 + C2 + C3 and Q by C1 - C2. The mixer switch gates are AC-coupled from inverter LO
drivers and biased at VGB. A test path feeds tester pins through rppd resistors, sized to the
mixer's source resistance, into the TIA inputs while every switch is held off.

The baseband mode changes exactly the elements that set the filter. NMOS-switched banks in
tia_net double C_in = C1 + C2 + C3 and C1 - C2 from BW80 to the default mode and again to BW20, and
banks of Miller capacitance in tia_ota halve the OTA's unity-gain frequency with them, so each
mode's loop is the default loop moved in frequency. R_F, and so the passband gain, is the same in
every mode. In BW80 a copy of the OTA's output NMOS doubles the second stage's current to keep
its second pole away from the doubled loop crossover.

## Results

Figures from the `signoff run` of a whole `.ci/run` in a fresh clone (the same runs as `signoff sim
signoff/midband_rx.toml BENCH --corner CORNER`), with rx_core extracted
from its layout (capacitance only, each parallel set of fingers merged back into the device that
the schematic writes) and every other block as its schematic (kit devices with
junction areas, estimated wire loads, shunt inductor as a bench model). model_agreement compares
the real-number model with these transistors, and the ctrl rows come from logic simulation and the
flow. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the same figures with the model's
parameters, the plots and the test-mode timing. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs), ss_hot (ss, 1.08 V,
85 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs). Conversion gain is each differential output voltage
over the voltage at the RF pin.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Margin | Bench |
|---|---|---|---|---|---|---|---|
| conversion_gain (function_tt at tt) | ≥ 26 dB | 35.0 | 34.1 | 31.8 | 37.2 | 5.8 dB (ss_hot) | rx_tran |
| passband_40m, droop at 40 MHz | ≤ 3 dB | 0.54 | 1.19 | 2.23 | -0.32 | 0.77 dB (ss_hot) | rx_tran |
| rejection_200m | ≥ 18 dB | 23.5 | 24.7 | 27.2 | 19.4 | 1.36 dB (ff_cold) | rx_tran |
| function_iq, I/Q phase error at 20 MHz | ≤ 3 deg | 0.15 | 0.04 | 0.17 | 0.32 | 2.68 deg (ff_cold) | rx_tran |
| s11_6g0 | ≤ -7 dB | -22.1 | -19.4 | -16.0 | -36.7 | 9.0 dB (ss_hot) | rx_s11 |
| s11_5g2 | ≤ -6 dB at tt | -12.3 | -11.6 | -10.2 | -14.7 | 6.3 dB | rx_s11 |
| s11_6g8 | ≤ -6 dB at tt | -19.1 | -17.4 | -16.9 | -17.2 | 13.1 dB | rx_s11 |
| core_s11_6g0, drawn core alone | ≤ -7 dB | -23.6 | -24.0 | -44.3 | -18.0 | 11.0 dB (ff_cold) | core_s11 (signoff/rx_core.toml) |
| tia_pm_dm, worst source state | ≥ 55 deg | 64.0 | 60.1 | 62.0 | 62.4 | 5.1 deg (ss_cold) | tia_loop |
| tia_pm_cm, worst source state | ≥ 55 deg | 72.2 | 72.9 | 75.0 | 69.0 | 14.0 deg (ff_cold) | tia_loop |
| lnta_pm | ≥ 45 deg | 91.0 | 91.8 | 92.4 | 90.0 | 45.0 deg (ff_cold) | lnta_loop |
| startup, worse of ramp and forced start | ≤ 5 us | 1.07 | 1.10 | 1.11 | 1.04 | 3.89 us (ss_hot) | startup |
| testmode_40m | ≤ 1.5 dB | 0.43 | 0.36 | 0.46 | 0.43 | 1.04 dB (ss_hot) | rx_tran |
| testmode_200m | ≤ 1.5 dB | 0.37 | 0.39 | 0.63 | 0.28 | 0.87 dB (ss_hot) | rx_tran |
| iq_gain_mismatch, worst of 20 samples | ≤ 0.3 dB at tt | 0.177 | | | | 0.123 dB | iq_match |
| power, LO at 6.0 GHz | ≤ 45 mW at tt | 33.0 | 23.9 | 25.1 | 40.9 | 12.0 mW | rx_tran |
| oob_iip3 (stretch) | ≥ 0 dBm at tt | -3.7 | | | | unmet by 3.7 dB | rx_iip3 |
| tia_noise (stretch), estimate | ≤ 6 nV/√Hz | 6.73 | 5.80 | 7.60 | 5.81 | unmet by 1.60 (ss_hot) | tia_noise |
| model_agreement, 20 MHz | ≤ 0.5 dB | 0.09 | 0.03 | 0.03 | 0.05 | 0.41 dB (tt) | model_check |
| model_agreement_40m (project row) | ≤ 0.5 dB | 0.24 | 0.15 | 0.07 | 0.14 | 0.26 dB (tt) | model_check |
| model_agreement_200m (project row) | ≤ 0.5 dB | 0.07 | 0.03 | 0.10 | 0.07 | 0.40 dB (ss_hot) | model_check |
| ctrl_bench, failed checks | 0 | 0 | | | | | ctrl_bench |
| ctrl_reset, unknown outputs | 0 | 0 | | | | | ctrl_reset |
| ctrl_setup, worst of slow and fast | ≥ 0 ns | 18.65 | | | | 18.65 ns | ctrl_flow |
| ctrl_hold, worst of slow and fast | ≥ 0 ns | 0.0995 | | | | 0.0995 ns | ctrl_flow |
| ctrl_route, routing violations | 0 | 0 | | | | | ctrl_flow |

Figures outside a row's corners are printed for reading. The untrimmed output offset in iq_match is
1.6 to 33.5 mV over the 20 samples, with the LO static. The switch gates swing from 0.34 to 1.48 V
at tt (0.39 to 1.47 V at ss_cold) in steady operation. Start the LO before LO_EN rises and stop it
only after LO_EN falls. An LO that starts while LO_EN is high lifts the switch gates above the
kit's 1.6 V rating until their bias re-centres them. VICM stays at 0.24 to 0.26 V in both modes at
the locked corners (0.21 to 0.29 V at the crossings, where it follows the rppd corner). The margin
column gives the distance to the limit at the worst corner of the row. Against the TIA without mode
banks, the 500 ohm Miller branch that every mode shares took the droop at ss_hot from 2.30 to 2.23
dB and the rejection at ff_cold from 18.9 to 19.4 dB, for 2 deg of the differential margin at
ss_cold.

The I/Q gain mismatch is the .ac sum of the specification: each transconductor's current into its
mixer RF tap port (RFI, RFQ), held at AC ground at its DC level, at 6.02 GHz, plus the test-mode
baseband at 20 MHz. Three sets of 20 seeds on the single-switch core read 0.113 to 0.174 dB at
worst, so the figure moves by about 0.06 dB with the draw (see the design notes).

These readings are made by make targets outside the sign-off: `make poles` (tia_poles: the
mixer's R_S with the LO running, 340 ohm at tt and 340 to 375 ohm over the corners, beside the
test path's 339 ohm, and the TIA's fitted f0 and Q in every mode, 47.7 MHz and 0.85 at tt in the
default mode, with the second pole over the loop crossover and the ratio of the two damping
terms, listed in the datasheet), `make recovery`
(lo_on: the time from LO_EN rising to the 20 MHz gain within 0.5 dB of its final value, at
ss_cold and ff_cold), `make currents` (inverter currents, schematic only), `make iq-switch` (the
transconductor currents with the mixers switching) and `make bench BENCH=lo_chain` (switch gate
swing, duty cycle and overlap).

### Baseband modes

| Mode | BW[1:0] | Baseband edge B | C_in per side | C1 - C2 | Miller capacitance | Output stage |
|---|---|---|---|---|---|---|
| BW20 | 1 | 20 MHz | 36.9 pF | 2.08 pF | 3.2 pF | 1.3 mA a side |
| default | 0 or 3 | 40 MHz | 17.6 pF | 1.04 pF | 1.6 pF | 1.3 mA a side |
| BW80 | 2 | 80 MHz | 8.7 pF | 0.46 pF | 0.8 pF | 2.6 mA a side |

C_in and C1 - C2 are the drawn values of tia_net; the input pair and the switches add about 1 pF at
each input. signoff/modes.toml holds each mode's rows, with the four locked corners as its own.
Droop at B and rejection at 5 B, both against B/2, come from the test-path .ac of the channel
(mode_ac, one deck for all modes), taken against the voltage across TST_P and TST_N, not the
generator's EMF. The test path stands for the RF path at the corners because the test resistors
equal the mixer's R_S; the default mode's rows there check the same shape through the test path.
Both TIA loop margins come from tia_loop in each mode. Figures from the `signoff run` of modes.toml
in the CI run, rx_core extracted and merged.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Margin |
|---|---|---|---|---|---|---|
| passband_bw20, droop at 20 MHz | ≤ 3 dB | 0.83 | 1.32 | 2.41 | 0.05 | 0.59 dB (ss_hot) |
| rejection_bw20, at 100 MHz | ≥ 18 dB | 23.6 | 25.1 | 27.3 | 19.4 | 1.41 dB (ff_cold) |
| passband_bw40, droop at 40 MHz, test path | ≤ 3 dB | 0.97 | 1.51 | 2.63 | 0.09 | 0.37 dB (ss_hot) |
| rejection_bw40, at 200 MHz, test path | ≥ 18 dB | 23.3 | 24.5 | 27.0 | 19.2 | 1.18 dB (ff_cold) |
| passband_bw80, droop at 80 MHz | ≤ 3 dB | 0.82 | 1.42 | 2.75 | -0.20 | 0.25 dB (ss_hot) |
| rejection_bw80, at 400 MHz | ≥ 18 dB | 23.3 | 24.1 | 26.5 | 19.6 | 1.61 dB (ff_cold) |
| tia_pm_dm_modes, BW20 | ≥ 55 deg | 64.1 | 60.0 | 62.1 | 62.9 | 5.0 deg (ss_cold) |
| tia_pm_dm_modes, BW80 | ≥ 55 deg | 59.4 | 60.0 | 61.1 | 57.2 | 2.2 deg (ff_cold) |
| tia_pm_cm_modes, BW20 | ≥ 55 deg | 82.9 | 82.9 | 85.6 | 79.5 | 24.5 deg (ff_cold) |
| tia_pm_cm_modes, BW80 | ≥ 55 deg | 70.8 | 71.6 | 74.2 | 67.1 | 12.1 deg (ff_cold) |

The transient rows of each mode at tt run as make targets, because they do not fit CI's 30
minutes (a BW20 window is 100 ns), and stand on signoff/pending until CI runs them.

| Row at tt | Limit | BW20 | BW80 | Run |
|---|---|---|---|---|
| conversion gain at B/2 | ≥ 26 dB | 35.12 | 35.36 | `make modes-tran` (rx_tran --at bw) |
| droop at B, rejection at 5 B (RF path) | | 0.53, 23.8 dB | 0.50, 23.8 dB | `make modes-tran` |
| test-mode match at B and 5 B | ≤ 1.5 dB | 0.31, 0.22 | 0.32, 0.55 | `make modes-tran` |
| power | ≤ 45 mW | 32.98 | 38.63 | `make modes-tran` |
| model agreement at B/2 | ≤ 0.5 dB | 0.12 | 0.04 | `make model-modes` (model_check --at bw) |

The model's error at B and 5 B reads 0.26 and 0.11 dB in BW20 and 0.08 and 0.65 dB in BW80. The
BW80 error at 400 MHz comes mostly from the transconductors' fall with the RF offset, which the
model shares between the modes as one first-order corner (885 MHz at tt) fitted up to 200 MHz
above the LO (design notes).

A mode may change at any time. In test mode with a static 10 mV differential at the tester pins,
the channel stepped through all six changes of mode settles within 1% of its output level, and
its output common mode within the same band in mV, at most 92.4 ns after the mode lines change at
ss_hot and 67.9 ns at ff_cold (`make mode-step`). The changes into and out of BW80 are the slow
ones, because the output common mode moves by 58 mV (ss_hot) and 37 mV (ff_cold): in BW80 the
CMFB makes the output PMOS carry the extra current of the BW80 copy. Add rx_ctrl's 75 to 100 ns
from the BW pins to the mode lines.

### Crossed corners

Each block's shortest bench was run once at nine crossings of the specification's ranges
(signoff/crossed.toml): ff at 1.08 V and 85 C; ss against bcs passives and ff against wcs
passives at -40 and 85 C; sf and fs at 1.08 V at -40 and 85 C. No row of the specification
failed there. The results, with the cases that came closest, are in
[doc/design_review.rst](doc/design_review.rst).

### Drawn core

![rx_core layout](doc/rx_core.png)

rx_core (380 x 259 um) is drawn by layout/rx_core.tcl, which places rx_lnta (layout/lnta.tcl)
between two copies of rx_mixlo (layout/mixer_lo.tcl), the Q copy mirrored. The I and Q
transconductor units are interleaved in common-centroid rows with dummies at the row ends, the
switches of each mixer are 16 one-finger devices that alternate P N N P four times between
dummies, and the two LO paths of each
mixer are mirror images with equal driver-to-gate lengths. `make layout` builds
build/layout/rx_core.gds from the scripts, and `make plots` renders this picture from it. The
core passes the kit's DRC deck with no violation and matches its schematic in LVS (116 devices,
18 ports); its extracted wiring adds 1043 fF.

### Planted faults

Five faults are planted by `signoff run` in a copy of the project, each a patch in tests/faults/
whose first lines say it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| fault-circuit-cmfb | tia_ota's CM-sense capacitors drawn at 2 um instead of 8 um | tia_pm_cm (32.6 deg at ff_cold, 37.9 to 44.7 deg at the other corners, tia_loop in the fault run of `signoff run`) |
| fault-circuit-model | the C1 units of tia_net that the default mode uses drawn at the size of the C2 units, so C1 - C2 is zero in the default mode and BW80 and the TIA's Q rises (the model's test-path Q from 0.90 to 1.40 at tt, model_check's test-path fit on a patched copy) | tia_pm_dm (37.4 deg at ss_cold, up to 44.5 deg at tt, tia_loop in the fault run of `signoff run`) |
| fault-circuit-mode | tia_ota's default-mode Miller bank switched by the BW20 line instead of the inverted BW80 line, so the default mode runs at BW80's unity-gain frequency | rejection_bw40 of signoff/modes.toml (15.1 dB at ff_cold, mode_ac in the fault run of `signoff run`) |
| fault-layout | the wire from the Q transconductor stops 0.5 um short of the DQ pin in layout/rx_core.tcl, which passes DRC | LVS of signoff/rx_core.toml |
| fault-logic | rx_ctrl does not restart its dead-time count when TST_EN falls, so LO_EN rises 25 ns later instead of 100 ns | ctrl_bench (3 failed checks) |

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
[signoff/pending](signoff/pending) with their worst figure and reason. The design review and its
covering runs are in [doc/design_review.rst](doc/design_review.rst), and the design failures met
so far, with cause and fix, in [doc/design_notes.rst](doc/design_notes.rst).

## Use

| Command | What it does |
|---|---|
| `make` | runs the main job, the channel transient rx_tran at the typical corner, and prints its figures |
| `make bench BENCH=tia_loop CORNER=ss_cold` | runs one bench at one corner |
| `make iip3` | runs the out-of-band IIP3 transient at typical |
| `make layout` | draws rx_core from layout/rx_core.tcl into build/layout/rx_core.gds |
| `make extract` | runs LVS on the drawn core and writes build/extracted/rx_core.spice |
| `make merged` | builds build/merged/rx_core.spice, Magic's extraction with each parallel set of fingers merged back into its schematic device, which every bench simulates |
| `make recovery` | runs lo_on at ss_cold and ff_cold: the channel's gain envelope after LO_EN rises, and the recovery time |
| `make poles`, `make currents`, `make iq-switch` | readings outside the sign-off, described under Results; `make poles` runs tia_poles in every mode |
| `make modes-tran` | runs rx_tran at tt in BW20 and BW80, side by side, with tones at B/2, B and 5 B of each mode |
| `make model-modes`, `make model-gain-modes` | model_check at tt in BW20 and BW80, then the model's gain curve in each mode |
| `make mode-step` | runs mode_step at ss_hot and ff_cold: the test-mode channel stepped through all six changes of mode, with the settling time of each |
| `make bench BENCH=lo_off CORNER=ss_cold` | the switch gates and VGB after LO_EN falls, which set rx_ctrl's dead time |
| `make model-gain`, `make model-iip3`, `make model-noise` | the model's gain curve from 1 to 300 MHz, out-of-band IIP3 and 1 dB desensitisation with blockers at 160 and 200 MHz, and noise, at the four corners, each from the parameters of a model_check run at that corner (run first where missing); results in build/model/ |
| `make ctrl-flow` | rx_ctrl through the stock OpenROAD flow into build/ctrl_flow, with its slack and routing figures |
| `make plot-data` | runs the benches that the datasheet plots read (rx_tran, rx_s11, tia_loop) into build/plot_runs, two at a time |
| `make plots` | renders doc/rx_core.png from the built layout with KLayout, then draws doc/gain_offset.png, doc/s11.png and doc/tia_loop.png with gnuplot from build/plot_runs and build/model |
| `make unit` | runs the Tcl unit tests of the measurement scripts |
| `make test` | draws the layout and builds the merged netlist, then runs `signoff run` whole on every configuration in signoff/ with the unit tests beside them, prints signoff/pending, and ends with a plain `N passed, M failed` line |

CI runs `.ci/run`, which installs Tcl, make and gnuplot, checks the tools below, and calls
`make test`. The four configurations run at once, with the unit tests beside them. signoff starts
the benches of a configuration in the order of the locked rows, so midband_rx gets 12 lanes
(SIGNOFF_JOBS in the Makefile) and every long transient (rx_tran, model_check, rx_iip3) starts
within the first five minutes; crossed (3 lanes) and modes (2 lanes) run at a lower priority. A
whole `.ci/run` in a fresh clone of commit fdaae83 beside the project took 33.7 minutes (2020 s
wall, 254 CPU minutes) on 8 cores, over the 30 minutes aimed at, and ended with 428 passed, 0
failed and all four configurations at SIGNOFF PASS (the stretch rows are printed as missed
notes). The spec checks took 1876 s (midband_rx), 2004 s (crossed), 1751 s (modes) and 59 s
(rx_core).

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every bench, through signoff |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv devices, rppd, cap_cmim, bondpad, Magic device generators |
| Magic 8.3 | draws rx_core from its scripts |
| KLayout | the layout picture (signoff runs the kit's DRC deck with it too) |
| Verilator 5 | the real-number model in model_check and make model-*, and ctrl_bench |
| Icarus Verilog 13 | ctrl_reset |
| OpenROAD flow scripts in $FLOW_HOME, with Yosys and OpenROAD | ctrl_flow, rx_ctrl from RTL to a routed layout on ihp-sg13g2 |
| gnuplot (gnuplot-nox) | the datasheet plots |

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: midband_rx and tia (parents), rx_core with lnta_fb, lnta_gm, mixer_sb and lo_drv, lo_pre, tia_ota, tia_net, bias, test_path |
| model/ | midband_rx.sv, the real-number channel model, and its Verilator testbench |
| rtl/ | rx_ctrl.sv, the mode controller |
| flow/ | rx_ctrl's configuration for the stock OpenROAD flow |
| layout/ | rx_core.tcl, the drawn core's top script, and the scripts of its two cells, lnta.tcl and mixer_lo.tcl |
| bench/ | plain ngspice testbenches, one per bench of the configurations in signoff/, the block decks that model_check fills in, ports.inc with the RF, LO and baseband ports, and the SystemVerilog testbenches of rx_ctrl (ctrl_bench.sv, ctrl_reset.sv) |
| scripts/ | measurement scripts run as each bench's post (Fourier gains, S11, loop margins, settling, I/Q sum, IIP3, TIA poles, LO chain), the recovery time (recovery.tcl), the command benches (model_check.tcl, ctrl_sim.tcl, ctrl_flow.tcl), merge_fingers.tcl behind the merged extraction, model_runs.tcl behind the model targets, plots.tcl, check_all.tcl behind `make test`, and layout_view.rb for the layout picture |
| tests/ | tcltest files of the measurement scripts, tests/all.tcl, and tests/faults/ with the planted faults |
| signoff/ | the configurations (midband_rx, rx_core, crossed, modes), the locked limits they include, and the pending list |
| doc/ | datasheet, design review, design notes, and the plots and layout picture that the datasheet shows |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF | in | AC-coupled inside | 50 Ω RF input |
| LOI_P, LOI_N | in | 0 to VDD | differential I LO |
| LOQ_P, LOQ_N | in | 0 to VDD, a quarter period after LOI | differential Q LO |
| BBI_P, BBI_N, BBQ_P, BBQ_N | out | CM 0.55 V | baseband outputs, for a load of 1 pF to VSS on each and 10 kΩ across the pair |
| TST_P, TST_N | in | CM 0.25 V | tester baseband input |
| IREF | in | 50 µA into the pin | bias reference |
| TEST | in | CMOS, asynchronous | high asks for test mode |
| CLK | in | CMOS, 40 MHz | clocks rx_ctrl |
| RST_N | in | CMOS, active low | parks the channel |
| BW[1:0] | in | CMOS, asynchronous | baseband mode: 0 or 3 the default mode (40 MHz), 1 BW20 (20 MHz), 2 BW80 (80 MHz) |
| BW20, BW80 | in, channel | CMOS, one-hot from rx_ctrl | the channel's mode lines, which switch the TIA banks; both low for the default mode |
| VDD, VSS | supply | 1.2 V ±10% | |

rx_ctrl (rtl/rx_ctrl.sv) drives the channel's four mode inputs, LO_EN (high: mixers switching),
TST_EN (high: test path connected), BW20 and BW80 (one-hot, both low for the default mode). While
LO_EN and TST_EN are both low, each TIA input is parked on VICM through its test resistor.

| rx_ctrl port | Direction | Timing | Function |
|---|---|---|---|
| CLK | in | 40 MHz, rising edge | clocks the synchronisers and the sequencer |
| RST_N | in | asserted asynchronously, released through a two-flop synchroniser | low drives LO_EN and TST_EN low at once; after release the mode that TEST asks for is entered after the dead time |
| TEST | in | asynchronous, two-flop synchroniser | high asks for test mode; the sequencer acts on the third rising CLK edge after TEST changes (50 to 75 ns) |
| BW[1:0] | in | asynchronous, two-flop synchroniser | the mode register loads a code only after it has held for two cycles, so BW20 and BW80 change on the fourth rising CLK edge after the later bit (75 to 100 ns) |
| LO_EN | out | registered | low in reset and in test mode |
| TST_EN | out | registered | never high together with LO_EN |
| BW20, BW80 | out | registered, one register | never high together; both low in reset |

Both mode changes break before they make. One output falls, and the other rises exactly DEAD_CYCLES
CLK edges later (parameter, 4 by default, which is 100 ns). DEAD_CYCLES must be 3 or more. With 1
or 2, releasing RST_N while TEST is high raises LO_EN for one or two cycles before test mode is
entered. A request that flips during the dead time does not shorten it. After LO_EN falls, VGB is
below 50 mV within 6.2 ns and every switch gate is less than 0.2 V above VICM within 4.3 ns at
ss_cold (lo_off, rx_core extracted), so the dead time is 16 times as long as the switches need. A
change of mode may come at any time, in either mode, and leaves LO_EN and TST_EN alone.
