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

Every figure below is from `signoff run signoff/eskel.toml` on the schematic netlists of the
blocks (no block is drawn yet), with the trim logic co-simulated in Icarus through d_cosim.
The model, logic bench and layout figures do not exist yet; their rows are pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| psat, saturated output power | ≥ 16 dBm | 21.73 | 20.89 | 18.60 | 23.44 | 21.91 | met, schematic |
| function_typical | ≥ 16 dBm at tt | 21.73 | | | | | met, schematic |
| drain_efficiency | ≥ 25 % | 40.5 | 39.5 | 29.9 | 45.8 | 38.7 | met, schematic |
| pae (stretch) | ≥ 25 % | 36.4 | 36.0 | 26.6 | 41.3 | 34.3 | met, schematic |
| op1db (stretch) | ≥ 14 dBm | 22.32 | 21.32 | 19.52 | 23.92 | 22.89 | met, schematic |
| gain at 3.0 GHz | ≥ 14 dB | 20.32 | 21.59 | 16.47 | 23.21 | 18.89 | met, schematic |
| stability, lowest K from 0.5 to 12 GHz | ≥ 1 | 189 | 168 | 301 | 132 | 224 | met, schematic |
| startup, trim completes | 1 | 1 | 1 | 1 | 1 | 1 | met, schematic |
| iq_trimmed | 18.8 to 21.2 mA | 19.95 | 19.03 | 19.31 | 20.26 | 20.22 | met, schematic |
| spread before trim (printed, no limit) | | 19.75 | 17.80 | 18.88 | 20.73 | 23.75 | schematic |
| iq_trimmed_mismatch, 30 samples at tt | 18.8 to 21.2 mA | 19.11 to 20.43 | | | | | met, schematic |
| quiescent_power | ≤ 90 mW at tt | 70.4 | | | | | met, schematic |
| bias_loop_stability, phase margin | ≥ 60° | 74.5 | 75.9 | 75.5 | 74.3 | 78.9 | met, schematic |
| rin_closed_form, largest gap | ≤ 3 % | 7e-8 | | | | | met, lumped network |
| startup_vdd_pa_last (own row) | 1 | 1 | 1 | 1 | 1 | 1 | met, schematic |
| iq_trimmed_vdd_pa_last (own row) | 18.8 to 21.2 mA | 19.95 | 19.03 | 19.31 | 20.26 | 20.22 | met, schematic |
| model_agreement | ≤ 0.5 dB | | | | | | pending, no model yet |
| logic_bench, logic_reset | 0 | | | | | | pending, no logic bench yet |
| flow rows (slack, derate, violations) | | | | | | | pending, no flow yet |

Quiescent currents come from the transient after DONE, never from an operating point. The
two own rows power VDD_PA and VDD_PA_REF up last (from 2 µs) and release RST_N at 3 µs.

The saturated output power is measured with 0.35 V of source EMF on each side from 50 Ω
(−2.1 dBm available), a 3.0 GHz sine applied after DONE. This is the one saturation drive
of every bench and corner.

The plots in doc/ are drawn by `make plots` (doc/plots.py) from the tt records of the same run:

![Output power and gain against input power](doc/compression.png)

![Saturated differential output voltage](doc/output_waveform.png)

## Ports

The datasheet (doc/datasheet.rst) gives the ports of eskel and of the trim logic, with the
power-up order that the trim needs.

## Running it

The project needs these tools on the machine: `signoff` (the project's sign-off command,
whose last line is its verdict; only SIGNOFF PASS is signed off), ngspice 45 with the
d_cosim code model, Icarus Verilog 13, Python 3.11 and the IHP SG13G2 kit under
`$PDK_ROOT`. The Python packages are pinned in requirements.txt.

| Command | What it does |
|---|---|
| `make` | builds the trim logic image and runs every bench at tt |
| `make test` | the pytest tests, then `signoff run signoff/eskel.toml`, then prints signoff/pending (what CI runs) |
| `make design-runs` | the design review runs outside CI, recorded in doc/design_notes.rst |

The sign-off verdict today is SIGNOFF OPEN: every item that fails is on the pending list,
which `make test` prints. Eskel is not signed off until the model, the logic bench, the
flow and the drawn pa_core are built.

## Documents

- doc/datasheet.rst: ports, operating conditions, power-up and trim
- doc/design_review.rst: the findings of the plan's review and what covers each
- doc/design_notes.rst: design failures with their causes and fixes, and the design runs
