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
signoff/eskel.toml` on the schematic netlists of the blocks (no block is drawn yet), with the
trim logic co-simulated in Icarus through d_cosim and a bond wire of 1 nH and 0.1 ohm on every
supply, ground and RF pin of the RF benches. The mismatch row runs 30 fixed-seed samples at
every corner. psat is the largest output of a settled drive sweep from 0.35 to 1.0 V of source
EMF a side, and drain efficiency and PAE are read at that drive.

<!-- results: written by doc/results.py from build/signoff/eskel of `signoff run signoff/eskel.toml` -->
The table has not been written from a run of this revision yet.
<!-- end of results -->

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
