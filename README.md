# midband-rx

midband-rx is a hard macro for full-duplex Wi-Fi 6/6E radios on IHP SG13G2: a current-mode I/Q
receiver channel tuned from 5.2 to 6.8 GHz. It sits behind an electrical-balance duplexer, gives at
least 26 dB of conversion gain into a 40 MHz baseband, and filters the baseband with a
second-order filtering TIA so that transmitter leakage 200 MHz away is rejected. It runs from
1.2 V ±10% over -40 to 85 C.

```
             L_sh (Q 15, off core)
RF ──pad──┬──||──[lnta_fb]── v1 ──┬──[lnta_gm I]──||── rf_i ──[mixer_sb I]══ bbi± ──[tia I]══ BBI_P/N
          ⏚                       └──[lnta_gm Q]──||── rf_q ──[mixer_sb Q]══ bbq± ──[tia Q]══ BBQ_P/N
LOI_P/N ──[lo_pre ×2]──[lo_drv ×2]──||──> mixer I gates (biased at VGB)   TST_P/N ──[test_path I]──> bbi±
LOQ_P/N ──[lo_pre ×2]──[lo_drv ×2]──||──> mixer Q gates (biased at VGB)   TST_P/N ──[test_path Q]──> bbq±
IREF ──[bias]──> inverter, OTA and sink currents, VGB, VICM and VOCM
```

The RF pin is matched to 50 Ω by a resistive-feedback inverter (lnta_fb). It drives separate I and
Q inverter transconductors (lnta_gm), each AC-coupled to its own single-balanced passive mixer.
Each mixer commutates its RF current into the virtual ground of a second-order filtering TIA: one
fully differential two-stage Miller OTA whose feedback network (R_F with C1 from its own output,
C2 from the opposite output and C3 to ground at the input) gives 40 dB/decade roll-off, with ω0
set by C_in = C1 + C2 + C3 and Q by C1 - C2. The mixer switch gates are AC-coupled from inverter LO
drivers and biased at VGB. A test path feeds tester pins through rppd resistors, sized to the
mixer's source resistance, into the TIA inputs while every switch is held off.

## Results

Figures from `signoff sim signoff/midband_rx.toml BENCH --corner CORNER` with rx_core extracted
from its layout (capacitance only) and every other block as its schematic (kit devices with
junction areas, estimated wire loads, shunt inductor as a bench model). No figure here comes from
the model yet. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs), ss_hot (ss, 1.08 V,
85 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| conversion_gain (function_tt at tt) | ≥ 26 dB | 32.3 | 31.4 | 28.8 | 34.6 | rx_tran |
| passband_40m, droop at 40 MHz | ≤ 3 dB | 0.87 | 1.51 | 2.19 | 0.18 | rx_tran |
| rejection_200m | ≥ 18 dB | 23.2 | 24.5 | 26.9 | 19.0 | rx_tran |
| function_iq, I/Q phase error at 20 MHz | ≤ 3 deg | 0.11 | 0.07 | 0.06 | 0.11 | rx_tran |
| s11_6g0 | ≤ -7 dB | -29.5 | -40.4 | -25.6 | -20.8 | rx_s11 |
| s11_5g2 | ≤ -6 dB at tt | -13.9 | -13.7 | -12.1 | -15.8 | rx_s11 |
| s11_6g8 | ≤ -6 dB at tt | -15.8 | -15.9 | -17.9 | -13.3 | rx_s11 |
| core_s11_6g0, drawn core alone | ≤ -7 dB | -27.9 | -33.5 | -22.4 | -23.6 | core_s11 (signoff/rx_core.toml) |
| tia_pm_dm, worst source state | ≥ 55 deg | 64.0 | 60.9 | 59.9 | 64.4 | tia_loop |
| tia_pm_cm, worst source state | ≥ 55 deg | 68.6 | 70.4 | 72.4 | 64.6 | tia_loop |
| lnta_pm | ≥ 45 deg | 91.0 | 91.8 | 92.4 | 90.2 | lnta_loop |
| startup, worse of ramp and forced start | ≤ 5 us | 1.06 | 1.09 | 1.11 | 1.04 | startup |
| testmode_40m | ≤ 1.5 dB | 0.12 | 0.08 | 0.20 | 0.09 | rx_tran |
| testmode_200m | ≤ 1.5 dB | 0.17 | 0.16 | 0.29 | 0.12 | rx_tran |
| iq_gain_mismatch, worst of 20 samples | ≤ 0.3 dB at tt | 0.111 | | | | iq_match |
| power, LO at 6.0 GHz | ≤ 45 mW at tt | 30.2 | 22.0 | 23.1 | 37.5 | rx_tran |
| oob_iip3 (stretch) | ≥ 0 dBm at tt | -5.9 | | | | rx_iip3 |
| tia_noise (stretch) | ≤ 6 nV/√Hz | 12.7 | 11.0 | 14.3 | 11.1 | tia_noise |
| model_agreement | ≤ 0.5 dB | not built | | | | model_check |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | see limits | not built | | | | ctrl_* |

Figures outside a row's corners are printed for reading. On the schematic core the conversion
gain was 2.0 dB higher at tt; the design notes say where it went. The untrimmed output
offset in iq_match is 0.9 to 24.8 mV over the 20 samples. The switch gates swing from 0.33 to
1.45 V at tt (0.37 to 1.45 V at ss_cold), and VICM stays at 0.24 to 0.26 V in both modes at the
locked corners (0.21 to 0.29 V at the crossings, where it follows the rppd corner).

The I/Q gain mismatch is the .ac sum of the specification: each transconductor's current into its
mixer RF tap port (RFI, RFQ), held at AC ground at its DC level, at 6.02 GHz, plus the test-mode
baseband at 20 MHz. The same 20 seeds read 0.114 dB worst on the schematic core, though seed k is not the same draw in
both netlists (see the design notes).

These readings are made by make targets outside the sign-off: `make poles` (tia_poles: the
mixer's R_S with the LO running, 474 ohm at tt and 464 to 549 ohm over the corners, beside the
test path's 483 ohm, and the TIA's fitted f0 and Q, 49.1 MHz and 0.80 at tt), `make currents`
(inverter currents, schematic only), `make iq-switch` (the transconductor currents with the
mixers switching) and `make bench BENCH=lo_chain` (switch gate swing, duty cycle and overlap).

### Crossed corners

Each block's shortest bench was run once at nine crossings of the specification's ranges
(signoff/crossed.toml): ff at 1.08 V and 85 C; ss against bcs passives and ff against wcs
passives at -40 and 85 C; sf and fs at 1.08 V at -40 and 85 C. No row of the specification
failed there. The results, with the cases that came closest, are in
[doc/design_review.rst](doc/design_review.rst).

### Drawn core

![rx_core layout](doc/rx_core.png)

rx_core (341 x 258 um) is drawn by layout/rx_core.tcl, which places rx_lnta (layout/lnta.tcl)
between two copies of rx_mixlo (layout/mixer_lo.tcl), the Q copy mirrored. The I and Q
transconductor units are interleaved in common-centroid rows with dummies at the row ends, the
switches of each mixer alternate P N N P P N N P between dummies, and the two LO paths of each
mixer are mirror images with equal driver-to-gate lengths (17.1 um). `make layout` builds
build/layout/rx_core.gds from the scripts, and `make plots` renders this picture from it. The
core passes the kit's DRC deck with no violation and matches its schematic in LVS (100 devices,
18 ports); its extracted wiring adds 877 fF.

### Planted faults

Two faults are planted by `signoff run` in a copy of the project, each a patch in tests/faults/
whose first lines say it is a deliberate test bug. fault-circuit-cmfb draws tia_ota's CM-sense
capacitors at 2 um instead of 8 um, and tia_pm_cm catches it (26.7 to 40.3 deg over the corners).
fault-layout stops the wire from the Q transconductor 0.5 um short of the DQ pin in
layout/rx_core.tcl, which passes DRC, and the LVS of signoff/rx_core.toml catches it. The model
and logic faults are not built yet.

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
| `make poles`, `make currents`, `make iq-switch` | readings outside the sign-off, described under Results |
| `make plots` | renders doc/rx_core.png from the built layout with KLayout |
| `make unit` | runs the Tcl unit tests of the measurement scripts |
| `make test` | draws the layout, runs the unit tests, then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and ends with a plain `N passed, M failed` line |

CI runs `.ci/run`, which installs Tcl and make and calls `make test`. The three configurations
run at once. A whole run took 45 minutes on 8 cores, most of it rx_iip3's two 150 ns transients
of the channel with rx_core extracted.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every bench, through signoff |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv devices, rppd, cap_cmim, bondpad, Magic device generators |
| Magic 8.3 | draws rx_core from its scripts |
| KLayout | the layout picture (signoff runs the kit's DRC deck with it too) |

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: midband_rx and tia (parents), rx_core with lnta_fb, lnta_gm, mixer_sb and lo_drv, lo_pre, tia_ota, tia_net, bias, test_path |
| layout/ | rx_core.tcl, the drawn core's top script, and the scripts of its two cells, lnta.tcl and mixer_lo.tcl |
| bench/ | plain ngspice testbenches, one per bench of the configurations in signoff/, and ports.inc with the RF, LO and baseband ports |
| scripts/ | measurement scripts run as each bench's post (Fourier gains, S11, loop margins, settling, I/Q sum, IIP3, TIA poles, LO chain), check_all.tcl behind `make test`, and layout_view.rb for the layout picture |
| tests/ | tcltest files of the measurement scripts, tests/all.tcl, and tests/faults/ with the planted faults |
| signoff/ | the configurations (midband_rx, rx_core, crossed), the locked limits they include, and the pending list |
| doc/ | design review, design notes and the layout picture |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF | in | AC-coupled inside | 50 Ω RF input |
| LOI_P, LOI_N | in | 0 to VDD | differential I LO |
| LOQ_P, LOQ_N | in | 0 to VDD, a quarter period after LOI | differential Q LO |
| BBI_P, BBI_N, BBQ_P, BBQ_N | out | CM 0.55 V | baseband outputs, for a load of 1 pF to VSS on each and 10 kΩ across the pair |
| TST_P, TST_N | in | CM 0.25 V | tester baseband input |
| LO_EN | in | CMOS | low holds every mixer switch off |
| TST_EN | in | CMOS | high connects the test path |
| IREF | in | 50 µA into the pin | bias reference |
| VDD, VSS | supply | 1.2 V ±10% | |

While LO_EN and TST_EN are both low, each TIA input is parked on VICM through its test resistor.
