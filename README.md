# Eskel

Eskel is a 3 GHz class-AB power amplifier stage on IHP SG13G2. It delivers 16 dBm into a
50 Ω differential load through a parallel-segmented step-up autotransformer, and trims its
own core quiescent current to 20 mA at power-up against a 100 µA reference current. A
differential cascoded common-source driver on the 1.2 V rail drives a differential cascode
core (sg13_lv under sg13_hv) on the 1.5 V rail, whose drains feed both primary segments of
the two-segment autotransformer in parallel.

## Block diagram

```
 VDD 1.2 V                                          VDD_PA 1.5 V (centre taps only)
    |                                                    |
RFIN_P/N -> 50 ohm rppd -> driver -> MIM -> lv CS -> hv CG -> 2 x autotransformer2 -> RFOUT_P/N
  100 ohm diff           (lv + hv,          ^ VG     ^ VCAS, static,          50 ohm diff
                          lumped tank)      |          MIM-held shared gate
IREF -> bias -> trim DAC -> I_B -> VG generator (1/100 lv/hv stack + follower)
          \                                 |
           \                   VG, VCAS -> replica (1/10) -- R_S -- VDD_PA_REF
            `-> reference copy -- R_REF -- VDD_PA_REF           | V_SENSE
                                  | V_REF                        |
                                  `--> comparator (preamp, StrongARM, SR) -> DECISION
                        TRIM_CODE[4:0], ROUND   ^ STROBE                      |
                                  `---------- trim_sar (SystemVerilog) <------'
```

## Results

The table below is written by `python3 -m doc.results` from the last `signoff run
signoff/eskel.toml`, the one of .ci/run on commit c62bf20, with pa_core simulated as its merged
extraction (the extracted core; see Layout below) and the other blocks as schematics, with the
trim logic co-simulated in Icarus through d_cosim and a bond wire of 1 nH and 0.1 ohm on every
supply, ground and RF pin of the RF benches. The locked mismatch row draws its 30 fixed-seed
samples at every corner, and the stretch row iq_pretrim_mismatch prints the current of the same
samples before trim (code 16) beside it. psat is the largest output of the settled drive
sweep of large_signal, thirteen levels from 5 mV to 0.7 V of source EMF a side, and drain
efficiency and PAE are read at that drive. The model rows compare the real-number model,
fitted in the same run, with the extracted core, and the logic rows come from Icarus and
from the OpenROAD flow.

<!-- results: written by doc/results.py from build/signoff/eskel of `signoff run signoff/eskel.toml` -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| psat | ≥ 16 dBm | 21.42 | 20.64 | 19.39 | 22.73 | 21.93 | met, pa_core extracted |
| function_typical | ≥ 16 dBm | 21.42 |  |  |  |  | met, pa_core extracted |
| drain_efficiency | ≥ 25 % | 40.83 | 41.41 | 35.74 | 42.79 | 39.53 | met, pa_core extracted |
| pae (stretch) | ≥ 25 % | 36.01 | 36.72 | 31.07 | 37.9 | 34.56 | stretch, printed only |
| op1db (stretch) | ≥ 14 dBm |  |  |  |  |  | stretch, printed only; not measured |
| gain | ≥ 14 dB | 19.66 | 21.64 | 15.98 | 22.83 | 18.22 | met, pa_core extracted |
| stability | ≥ 1 | 281.4 | 301.9 | 575.6 | 152.6 | 259.6 | met, pa_core extracted |
| startup | ≥ 1 | 1 | 1 | 1 | 1 | 1 | met, pa_core extracted |
| iq_trimmed | 18.8 to 21.2 mA | 19.78 | 19.92 | 19.77 | 20.1 | 19.95 | met, pa_core extracted |
| iq_trimmed_mismatch | 18.8 to 21.2 mA | 19.3 to 20.67 | 19.47 to 20.62 | 19.44 to 20.47 | 19.47 to 20.49 | 19.44 to 20.56 | met, pa_core extracted |
| iq_pretrim_mismatch (stretch) | 14 to 26 mA | 17.41 to 22.12 | 16.63 to 21.48 | 17.44 to 22.21 | 17.25 to 21.96 | 17.71 to 22.25 | stretch, printed only |
| quiescent_power | ≤ 90 mW | 71.38 |  |  |  |  | met, pa_core extracted |
| bias_loop_stability | ≥ 60 deg | 66.6 | 69.2 | 67.33 | 66.06 | 63.62 | met, pa_core extracted |
| rin_closed_form | ≤ 3 % | 6.92e-08 |  |  |  |  | met, schematic |
| model_agreement | ≤ 0.5 dB | 0.03678 |  |  |  |  | met, model against pa_core extracted |
| logic_bench | ≤ 0 | 0 |  |  |  |  | met, RTL and model in Icarus |
| logic_reset | ≤ 0 | 0 |  |  |  |  | met, RTL and model in Icarus |
| flow_setup_slow | ≥ 0 ns | 48.5 |  |  |  |  | met, routed by OpenROAD |
| flow_hold_slow | ≥ 0 ns | 0.295 |  |  |  |  | met, routed by OpenROAD |
| flow_setup_fast | ≥ 0 ns | 49.4 |  |  |  |  | met, routed by OpenROAD |
| flow_hold_fast | ≥ 0 ns | 0.1245 |  |  |  |  | met, routed by OpenROAD |
| flow_derate | ≥ 5 % | 5 |  |  |  |  | met, routed by OpenROAD |
| flow_violations | ≤ 0 | 0 |  |  |  |  | met, routed by OpenROAD |
| startup_vdd_pa_last | ≥ 1 | 1 | 1 | 1 | 1 | 1 | met, pa_core extracted |
| iq_trimmed_vdd_pa_last | 18.8 to 21.2 mA | 19.78 | 19.92 | 19.77 | 20.1 | 19.95 | met, pa_core extracted |
| model_gain | ≥ 14 dB | 20.02 |  |  |  |  | met, model against pa_core extracted |
| stability_mu | ≥ 1 | 1.023 | 1.023 | 1.023 | 1.023 | 1.023 | met, pa_core extracted |
| common_mode_stability | ≤ 1 | 0.9467 | 0.9476 | 0.9462 | 0.9473 | 0.9461 | met, pa_core extracted |
| core_lv_vgs_peak | ≤ 1.6 V | 1.459 | 1.5 | 1.305 | 1.556 | 1.382 | met, pa_core extracted |
| core_lv_vgd_peak | ≤ 1.6 V | 1.416 | 1.465 | 1.249 | 1.514 | 1.489 | met, pa_core extracted |
| core_lv_vds_peak | ≤ 1.8 V | 0.7999 | 0.6154 | 0.6435 | 0.9799 | 0.9756 | met, pa_core extracted |
| core_hv_vds_peak | ≤ 3 V | 2.023 | 1.96 | 1.757 | 2.223 | 2.051 | met, pa_core extracted |
| core_hv_vdg_peak | ≤ 3 V | 1.319 | 1.237 | 1.141 | 1.61 | 1.426 | met, pa_core extracted |
| driver_vds_peak | ≤ 1.8 V | 0.6889 | 0.5355 | 0.5701 | 0.8129 | 0.8312 | met, pa_core extracted |
| core_band_mu | ≥ 1.1 | 1.209 | 1.256 | 1.263 | 1.161 | 1.168 | met, pa_core extracted |

Verdict of that run: SIGNOFF PASS.
<!-- end of results -->

The stretch row op1db has no figure at ss_hot and ff_hot, where the drive sweep up to the
rated 0.7 V never compresses by 1 dB below the small-signal gain, so it stays on the pending
list (design notes, "Top drive and the lv gate bound").

The datasheet (doc/datasheet.rst) gives the same run's figures at every corner, generated by
`make datasheet`, and its plots, drawn by the same target from that run's records:

![Output power, gain and efficiency against input power](doc/large_signal.png)

![Differential S-parameters](doc/small_signal.png)

![Core current against the trim code](doc/trim_codes.png)

![Core current of the mismatch samples before and after trim](doc/trim_mismatch.png)

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, with eskel.sp as the analog top |
| benches/ | ngspice testbenches, the shared stimulus and package files in benches/lib, and design-only decks in benches/design |
| logic/ | the trim search in SystemVerilog, its Icarus testbenches and the OpenROAD flow script |
| model/ | the real-number model and its make targets |
| layout/ | the KLayout script that draws pa_core and its trim block |
| measure/ | the Python measurements that the command benches and posts print |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| design/ | design runs outside CI, with their configurations |
| doc/ | datasheet, notes, design review, their generators and plots |
| tests/ | pytest tests, planted faults and the project's own test inputs |

## Layout

pa_core (the core, the replica, the VG generator and the trim block) is drawn by
layout/pa_core.py and layout/pa_core_trim.py from the kit's PCells (`make layout`, then
`make layout-png` for the picture). It is 536.9 by 757.9 um. Magic's extraction is merged back
into the schematic's devices by measure/merge_extracted.py (`make extracted`), and
signoff/pa_core.toml judges the drawn cell. The figures below come from `signoff run
signoff/pa_core.toml` in the same CI run as the table above, on the extracted core.

| Check or row | Result |
|---|---|
| DRC, kit's KLayout deck | pass, 0 errors (the deck checks TM2.bR between separate shapes only; layout notes, "Tap combs and neutralization MIMs") |
| LVS, Magic and netgen | pass, 188 devices and 19 ports |
| Extraction | 4,594 MOS fingers merged into 145 devices, 652 capacitors, 15.5 pF of wiring |
| psat_extracted (at least 16 dBm) | tt 21.42, ss_cold 20.64, ss_hot 19.39, ff_cold 22.73, ff_hot 21.93 dBm |
| Drain efficiency, extracted core | 40.8, 41.4, 35.7, 42.8, 39.5% |
| Planted fault rref_unit_open | caught by LVS |

Every eskel row in the table above simulates the extracted core. The drawn hv rows couple
each tap to its own cascode node by about 1 pF, which made the extracted core unstable
(K −25 at tt); two cross-coupled MIMs in pa_core neutralize it (design notes, "Core and
neutralization"). The layout notes keep the floorplan, the resistance budgets and
the open points. A planted layout fault, one R_REF unit left unconnected
(tests/faults/rref_unit_open.patch), is run by `signoff run signoff/pa_core.toml` and must
be caught by LVS.

![pa_core layout](doc/pa_core_layout.png)

## Benches

| Bench | Configuration | What it runs | Main figures |
|---|---|---|---|
| benches/trim.sp | sign-off | power-up and trim with the logic in Icarus, pads tied | iq_ma, trim_code, pq_mw, rail currents |
| benches/large_signal.sp | sign-off | trim, then thirteen settled drive steps from 5 mV to 0.7 V EMF, package on every pin | psat_dbm, drain_eff_pct, pae_pct, rail currents at saturation, op1db_dbm against small-signal and peak gain, stress peaks, VDD_PA pad swing |
| benches/bias_loop.sp | sign-off | loop gain of the VG loop by double injection at code 16 | phase margin, unity-gain frequency |
| measure/transformer.py | sign-off | AC of both autotransformer forms against their closed forms | rin_error_pct, tuned tap resistance, efficiency and loss at the half load, minimum insertion loss of each form |
| measure/bench_small_signal.py | sign-off | trim deck, then S-parameters with the code held, package | gain at 2.9, 3.0 and 3.1 GHz, peak gain and 3 dB band, S11, K with its \|Δ\|, mu over the whole sweep and from 2.5 to 3.5 GHz, common-mode reflections |
| measure/model_bench.py | sign-off | large_signal's drive sweep and benches/held_codes.sp, the model fitted to both and run in Icarus at the transistors' 1 dB compression input | p1db_error_db, fitted parameters, gain_ss_db |
| measure/logic_bench.py | sign-off | trim_sar around the real-number model's code to current, and its reset test, in Icarus | failures, known_misses, unknown_outputs |
| logic/flow/run_flow.sh | sign-off | the stock OpenROAD flow on trim_sar, then OpenSTA at the slow and the fast Liberty with a 5% derate | setup and hold slack at each corner, derate_pct, route_violations |
| benches/held_codes.sp | sign-off (in model) and design | every code held 1 us | current per code, largest and smallest step |
| benches/comparator_trip.sp | design | comparator with R_S and R_REF, trip point from both decisions | trip point, delay, kick |
| benches/design/core_half.sp | design | one core side with ideal gate drive, VG loop closed | fundamental current, output power, peaks |
| benches/design/replica_ratio.sp | design | code 16 held, replica and copy read | replica ratio, trim target error |
| build/design/psat_window.sp, window_length.sp | design | large_signal with 2 ps steps, or one drive step held 600 ns (made by design/design.mk) | psat against step size and window length |

The sign-off configuration is signoff/eskel.toml, and the design configuration is
design/runs.toml, run by the targets of design/design.mk.

## Ports

The datasheet (doc/datasheet.rst) gives the ports of eskel and of the trim logic, with the
power-up order that the trim needs.

## Running it

The project needs these tools on the machine, and .ci/run checks for each of them: `signoff`
(the project's sign-off command, whose last line is its verdict; only SIGNOFF PASS is signed
off), ngspice 45 with OSDI and the d_cosim code model, Icarus Verilog 13, Magic and netgen for
the extraction, KLayout with its Python module as `$PYTHON_EXE`, Yosys, OpenROAD with the stock
OpenROAD flow under `$FLOW_HOME` for the flow bench, GNU time, Python 3.11 and the IHP SG13G2
kit under `$PDK_ROOT`. The Python packages are pinned in requirements.txt and are installed with
`python3 -m pip install -r requirements.txt`.

A first run takes two commands:

```
make
make plots
```

`make` checks that the Python packages of the benches and plots import, draws pa_core with
layout/pa_core.py under `$PYTHON_EXE`, extracts it and merges the extraction, builds the trim
logic image for d_cosim, and then runs every bench of signoff/eskel.toml at tt in one `signoff
sim` call, without mismatch samples. Each of the five steps prints a line such as `[3/5] pa_core
extraction`. signoff sim prints nothing until its last run has ended, and then prints the
figures of every run and every row against its limit. It leaves them in build/signoff/eskel/spec
(table.md, values.csv and a folder for each run). This is not a sign-off. signoff labels the
simulated rows "met on the schematic" because the driver, the bias and the comparator are
schematics, while pa_core is simulated as its merged extraction.

`make plots` draws the datasheet's plots into build/plots from whatever that folder holds, the
corners that it has, and the mismatch samples of build/signoff/eskel-mismatch when they are
there. A plot that the run cannot give is named with what it needs, and with no run at all it
stops with the path it is missing. `make test` and `make signoff` write the same folder, so
the plots follow whichever of them ran last. `make datasheet` writes the datasheet's summary
table (doc/datasheet_tables.rst) and its plots in doc/ from a whole `signoff run`, and fails
if any corner or sample is missing.

| Variable | Default | Meaning |
|---|---|---|
| `CORNER` | tt | corners, with commas between them; benches with no_corners run once |
| `SAMPLES` | 0 | mismatch samples (30 in sign-off) for the benches of the rows that have them, in a sixth step |
| `JOBS` | 3 | runs at a time, each ngspice run on one thread |
| `RUN` | build/signoff/eskel | run folder that `make` writes and `make plots` reads; signoff empties it first |
| `MISMATCH_RUN` | build/signoff/eskel-mismatch | run folder of the mismatch samples |

signoff sim draws its samples for every bench of a call, not only for the rows that have
samples, so the benches step always runs with `--samples 0`. With `SAMPLES` set, a sixth step
runs the benches that the mismatch rows read (trim in this configuration) in a call of their own, and its
rows iq_trimmed_mismatch and iq_pretrim_mismatch print the least and greatest current of the
samples. `make mismatch SAMPLES=30` runs that step alone.

We timed both commands on commit b8af005 in a fresh clone with an empty HOME, held to 3 of
the machine's 8 cores with taskset:

| Step | Wall time |
|---|---|
| Python packages | 3 s |
| pa_core layout | 5 s |
| pa_core extraction and merge | 57 s |
| trim logic | under 1 s |
| 8 benches at tt (signoff's own extraction 55 s, then the runs) | 458 s |
| `make`, whole | 522 s (1,028 s user and 14 s system CPU) |
| `make plots` | 3.8 s (7.5 s on commit c8f0186, whose plots read every corner in the CI clone) |

The model bench ran for 373 s from its start and sets the length of the benches step, with
large_signal (345 s) beside it, so more cores would shorten the step by little. An earlier
fresh-clone run of the same steps on commit f7477f9 took 536 s. `make mismatch SAMPLES=30
JOBS=2`, on a built tree with the Makefile of commit 94b8e8a, took 489 s (913 s user CPU) for
the 30 samples and the nominal runs of trim.

| Command | What it does |
|---|---|
| `make` | checks the Python packages, draws and extracts pa_core, builds the trim logic image and runs every bench at tt |
| `make plots` | the datasheet's plots from the run folder, into build/plots |
| `make datasheet` | the datasheet's summary table and plots in doc/, from a whole `signoff run` of signoff/eskel.toml |
| `make mismatch SAMPLES=30` | the benches of the mismatch rows (trim) with 30 samples, into their own run folder |
| `make test` | the pytest tests, then `signoff run signoff/pa_core.toml` and `signoff run signoff/eskel.toml`, then prints signoff/pending (what CI runs) |
| `make layout`, `make extracted` | draws pa_core and merges its extraction (needs the klayout Python module) |
| `make design-runs` | the design review runs outside CI, recorded in doc/design_notes.rst |
| `make coil-q` | the whole circuit at ss_hot with the coil at Q 5 and Q 3 (design/coil.toml), recorded in the datasheet |
| `make flow` | the trim logic through the stock OpenROAD flow into build/flow, with its slacks |
| `make model-corners` | the model bench at every corner, writing doc/model_parameters.rst |
| `make model-curves` | the model's AM-AM and AM-PM over 46 dB of input power at tt, drawn into doc/model_curves.png (after `make model-corners`) |
| `make trim-histogram` | the trim code and current of 300 dies through the model, fitted to 30 transistor mismatch samples at tt (about 7.5 minutes with `MODEL_JOBS=2`), recorded in doc/design_notes.rst |

.ci/run installs the Python packages and runs `make test`. On commit c62bf20, in a fresh clone
with an empty HOME, it took 1,739 s on 8 cores, both configurations included, 61 s under the
specification's aim of 30 minutes. The eskel rows took 962 s and its four planted faults
207 s. The same run took 2,154 s (1,182 s and 207 s) on commit 7a8792c, whose circuits and CI
benches differ from c62bf20's only in a TopMetal2 slot of the drawn core, and 2,256 s (1,202 s
and 269 s) on commit c8f0186, which also had the slot and whose transformer bench computed
its least-loss figure another way with the same printed figures. The time therefore moves by
up to 520 s from run to run, and the aim is not held with a margin. It took 1,881 s on commit
71c0adc, before the core-band row, the stress rows and the neutralization fault (a rebuild of
the drawn core and five small_signal runs) were added, and 1,522 s on commit 6c621b2, before
the model bench at tt (about 400 s of CPU) and its planted fault.

Both signoff/pa_core.toml and signoff/eskel.toml give SIGNOFF PASS: every locked row is met.
The specification is not complete, though. signoff/pending, which `make test` prints, lists
the parts not built yet (the drawn core revision: band centre, trim-block ground, replica
cells, fill and antennas) and the unmet stretch and layout figures (op1db at the hot corners,
the source return resistance).

## Documents

- doc/datasheet.rst: the summary of figures at every corner (doc/datasheet_tables.rst,
  generated), plots, operating conditions, ratings, corners, ports, power-up and trim, the
  tester override, package and decoupling, the model, and the changes from the published
  autotransformer design
- doc/design_review.rst: the findings of the plan's review and what covers each
- doc/design_notes.rst: each block's design and figures, the model, the trim logic and its
  flow, the design runs, and the design failures with their causes and fixes
- doc/model_parameters.rst: the model's fitted parameters at every corner (written by
  `make model-corners`)
- doc/layout_notes.rst: layout of pa_core, extraction and wiring resistance
