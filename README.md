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

Figures from `signoff sim signoff/midband_rx.toml BENCH`, on the schematic (kit devices with
junction areas, estimated wire loads, shunt inductor as a bench model). No figure here comes from
an extracted layout or from the model yet. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
wcs), ss_hot (ss, 1.08 V, 85 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| conversion_gain (function_tt at tt) | ≥ 26 dB | 33.3 | 32.4 | 30.4 | 35.3 | rx_tran |
| passband_40m, droop at 40 MHz | ≤ 3 dB | 0.74 | 1.33 | 1.85 | 0.18 | rx_tran |
| rejection_200m | ≥ 18 dB | 22.8 | 24.3 | 26.7 | 18.6 | rx_tran |
| function_iq, I/Q phase error at 20 MHz | ≤ 3 deg | 0.002 | 0.016 | 0.028 | 0.020 | rx_tran |
| s11_6g0 | ≤ -7 dB | -40.0 | -27.4 | -22.4 | -21.4 | rx_s11 |
| s11_5g2 | ≤ -6 dB at tt | -15.3 | -14.5 | -12.7 | -17.8 | rx_s11 |
| s11_6g8 | ≤ -6 dB at tt | -16.1 | -15.2 | -16.7 | -13.7 | rx_s11 |
| tia_pm_dm, worst source state | ≥ 55 deg | 63.0 | 62.5 | 61.8 | 62.4 | tia_loop |
| tia_pm_cm, worst source state | ≥ 55 deg | 65.6 | 67.1 | 69.4 | 61.5 | tia_loop |
| lnta_pm | ≥ 45 deg | 91.3 | 92.0 | 92.5 | 90.5 | lnta_loop |
| startup, worse of ramp and forced start | ≤ 5 us | 1.06 | 1.09 | 1.11 | 1.04 | startup |
| testmode_40m | ≤ 1.5 dB | 0.05 | 0.02 | 0.08 | 0.04 | rx_tran |
| testmode_200m | ≤ 1.5 dB | 0.10 | 0.08 | 0.12 | 0.12 | rx_tran |
| iq_gain_mismatch, worst of 20 samples | ≤ 0.3 dB at tt | 0.18 | | | | iq_match |
| power, LO at 6.0 GHz | ≤ 45 mW at tt | 29.3 | 21.3 | 22.4 | 36.3 | rx_tran |
| oob_iip3 (stretch) | ≥ 0 dBm at tt | -6.0 | | | | rx_iip3 |
| tia_noise (stretch) | ≤ 6 nV/√Hz | 12.6 | 10.9 | 14.1 | 11.0 | tia_noise |
| model_agreement | ≤ 0.5 dB | not built | | | | model_check |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | see limits | not built | | | | ctrl_* |

Figures outside a row's corners are printed for reading. The untrimmed output offset in
iq_match is 2.4 to 20.9 mV over the 20 samples. The switch gates swing from 0.30 to 1.47 V at tt
(0.34 to 1.48 V at ss_cold), and VICM stays at 0.24 to 0.26 V in both normal and test mode.

The specification takes the transconductor part of the I/Q gain mismatch from an .ac. With the
LO static, the AC-coupled switch gates sit at VGB near threshold, a state the mixer never has, and
switch mismatch then dominates (0.82 dB worst). iq_match therefore reads each transconductor's
current from a 30 ns transient with the mixers switching, and prints the static .ac ratio beside it
as gm_static_err_db. The test-mode part is an .ac, as specified.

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
| `make unit` | runs the Tcl unit tests of the measurement scripts |
| `make test` | runs the unit tests, then `signoff run` whole on every configuration in signoff/, prints signoff/pending, and ends with a plain `N passed, M failed` line |

CI runs `.ci/run`, which installs Tcl and make and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every bench, through signoff |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv devices, rppd, cap_cmim, bondpad |

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: midband_rx and tia (parents), rx_core with lnta_fb, lnta_gm, mixer_sb and lo_drv, lo_pre, tia_ota, tia_net, bias, test_path |
| bench/ | plain ngspice testbenches, one per bench of signoff/midband_rx.toml, and ports.inc with the RF, LO and baseband ports |
| scripts/ | measurement scripts run as each bench's post (Fourier gains, S11, loop margins, settling, I/Q sum, IIP3, TIA poles), and check_all.tcl behind `make test` |
| tests/ | tcltest files of the measurement scripts, and tests/all.tcl |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| doc/ | design review and design notes |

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
