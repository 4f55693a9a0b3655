# kimladder

kimladder is a fourth-order Butterworth switched-capacitor lowpass macro for IHP SG13G2. It sits between a rail current-sense amplifier and a telemetry ADC, removes regulator ripple above its 50 kHz corner, and keeps the DC reading honest with a production trim of its input-referred offset. It runs from a 2 MHz clock and a 1.08 to 1.32 V supply over 0 to 105 C.

The filter is a doubly terminated RLC ladder realised as a fully differential leapfrog of four lossless discrete integrators. Adjacent integrators take opposite clock phases, so every loop carries one clock of delay, and only the two terminations keep the extra half delay. Every branch is stray-insensitive with bottom-plate switching.

```
                5 kOhm per side (source)
INP/INN --> prefilter RC --> integrator 1 <--> integrator 2 <--> integrator 3 <--> integrator 4 --> OUTP/OUTN --> 1 pF ADC
                             (P1, source       (P2)              (P1)              (P2, load termination,
                              termination)                                          trim charge)
CLK, RST_N --> phase generator --> P1 P1E P2 P2E and complements, reset drive, to every switch
IBIAS --> bias network --> OTA bias lines, VCMI                 TRIM[5:0], TRIM_SIGN, VREFP, VREFN --> trim array
```

## Results

Every figure below is from one run, `.ci/run` in a clean clone of commit ed03930 (`make test`, which runs `signoff run` on both configurations in `signoff/`). ngspice simulated integrator 4 as extracted from its layout and every other block from its schematic, with the kit's models at the corner of each column. The filter's verdict was SIGNOFF OPEN, with only the rows of `signoff/pending` open, and integrator 4 alone gave SIGNOFF PASS, with zero DRC errors, an LVS match and its own row.

| row | limit | typ_1p20V_27C | slow_1p08V_0C | fast_1p32V_105C |
|---|---|---|---|---|
| gain at 10 kHz (function, function_typical) | -0.5 to 0.5 dB | 0.079 dB | 0.050 dB | 0.096 dB |
| -3 dB frequency | 48.5 to 51.5 kHz | 50.03 kHz | 49.96 kHz | 50.10 kHz |
| DC gain, +/-0.1 V step | -0.2 to 0.2 dB | 0.081 dB | 0.050 dB | 0.096 dB |
| DC gain, +/-0.4 V step (own row) | -0.2 to 0.2 dB | 0.060 dB | 0.034 dB | 0.074 dB |
| attenuation at 200 kHz | at least 44 dB | 48.05 dB | 48.29 dB | 47.83 dB |
| 1.98 MHz against its 20 kHz alias | at least 10 dB | 14.07 dB | 15.08 dB | 13.07 dB |
| offset after trim, worst of ten mismatch samples | at most 2.0 mV | 0.152 mV | 0.271 mV | 0.752 mV |
| untrimmed offset, sigma of ten samples (stretch) | at most 2.0 mV | 1.366 mV | | |
| offset budget, Pelgrom sigma at the filter input (own row) | at most 2.0 mV | 1.745 mV | 1.760 mV | 1.755 mV |
| trim span, smaller of codes +63 and -63 (own row) | at least 12 mV | 19.30 mV | 18.87 mV | 19.77 mV |
| power | at most 1.6 mW | 0.361 mW | | |
| OTA saturation margin, smallest over integrators 1 to 3 (own row) | at least 10 mV | 66.3 mV | 76.3 mV | 20.4 mV |
| OTA gain over the output swing (own row) | at least 60 dB | | 74.9 dB | |
| phase margin, integrators 1 to 4 | at least 60 deg | | 76.8, 80.4, 78.7, 78.7 deg | |
| gain margin, integrators 1 to 4 (own rows) | at least 10 dB | | 17.6, 17.5, 17.6, 18.2 dB | |
| common-mode phase margin, integrators 1 to 4 (own rows) | at least 60 deg | | 96.2, 97.6, 96.8, 94.1 deg | |
| common-mode start-up, worst of three starts | at most 10 us | | 2.25 us | |
| VCM deviation at its pin before track falls, 0.4 V input (own row) | at most 100 uV | 6.2 uV | 11.2 uV | 4.4 uV |
| switch R_on times 1 pF (own row) | at most 15 ns | | 7.74 ns | |
| phase non-overlap (own row) | at least 2 ns | 3.69 ns | 5.21 ns | 2.90 ns |
| early-phase lead (own row) | at least 0.3 ns | 1.56 ns | 2.23 ns | 1.24 ns |
| phase window (own row) | at least 210 ns | 245.3 ns | 243.1 ns | 246.4 ns |
| integrator 4 settling error, extracted, alone (own row) | at most 0.1% | | 0.00004% | |

All thirty trim runs gave their figures. `doc/offset_seeds.rst` tables each seed's untrimmed offset, code and trimmed offset at every corner, and `doc/offset_budget.rst` each OTA device's share of the offset budget, both generated from this run. The trimmed offset is largest at fast_1p32V_105C, where the reads are taken at 105 C and 1.32 V after a trim at 27 C and 1.2 V.

The noise, model agreement, logic and flow rows have no bench yet, because the z-domain model and the phase generator in SystemVerilog are not built, and the SFDR stretch row is not measured for the same reason. These rows stand in `signoff/pending`, together with the parts not built yet and three cases missed outside CI (`make crossings` and two short runs), each with its reason.

## CI cost

The run above took 52.5 min of wall time on 8 cores and 381.1 CPU-minutes (22,783 s user and 80 s system, `/usr/bin/time` of `.ci/run`). That is within the 400 CPU-minute budget and well over the 240 aim. Measured from its run folders, the thirty trim runs took 244 of those minutes, the tones bench 34, the trim span bench 32, the step bench 48, and start-up, VCM kick and power 8, 6 and 5.

The same work has varied by 5% to 18% in CPU time between runs on this machine. The start-up bench, which this commit leaves as it was, took 10% more CPU here than in the clean-clone run of commit 0b413bf (405.4 CPU-minutes). Against that run, the step bench fell from 77 to 48 CPU-minutes at `trtol=50`, and the reset holds on 0.5 ns corners cut a third of the time points of every start. By that measure this run was on the slow side, and it left a margin of 5% under the budget.

A second clean clone, of commit 9760a04, which changes only comments and documents against ed03930, was green in 50.0 min and 364.9 CPU-minutes (21,816 s user and 76 s system).

The trim runs stay the largest part. Their reads wait 40 us after reset and 35 us after a code change, and settle to 2% of an LSB, so each run simulates 78 to 162 us of the whole filter at about 4 s of CPU for each microsecond. `doc/failures.rst` records under "CI over its CPU budget" what we cut, and the solver settings that we tried and left because they moved the trim reads.

## Set-up

Two commands, from the repository's root:

```
make typical    # runs the whole filter at typ_1p20V_27C and prints its tone figures
make test       # pytest, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, the IHP SG13G2 kit under `PDK_ROOT` and Python 3.11 with NumPy and pytest. `.ci/run` installs the Python packages and runs `make test`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input, 0.8 Vpp full scale, common mode VCM |
| OUTP, OUTN | output | differential output, valid while CLK is high, sampled by the ADC before CLK falls |
| CLK | input | 2 MHz clock, 45 to 55% duty |
| RST_N | input | low holds the filter in reset, synchronised release with P1 first |
| IBIAS | input | 10 uA sourced into the macro |
| VCM | input | 0.60 V common mode from the ADC, through at most 200 ohm, decoupled by 10 pF on the macro |
| VREFP, VREFN | input | trim reference, 50 mV apart and centred on VCM, each through at most 200 ohm, decoupled by 1 pF on the macro |
| TRIM[5:0], TRIM_SIGN | input | static trim code, TRIM_SIGN high for negative codes |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| `circuit/ladder.py`, `circuit/kl_ladder.txt` | ladder synthesis and its generated capacitor table |
| `circuit/kl_*.spice` | one block a file, hand-written subcircuits |
| `layout/kl_integrator4.py`, `layout/geometry.py` | the klayout.db script that draws integrator 4, with its latch-up and wide-line checks |
| `benches/` | ngspice decks, and `harness.spice` with the source, clock, references and ADC load that every filter bench shares |
| `kimladder/` | measurement code (tones, step, start-up, headroom), the production trim procedure, the offset budget and the crossings runner |
| `signoff/` | sign-off configurations of the filter and of integrator 4, the locked limits and the pending list |
| `tests/` | pytest of the measurement code, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/design_review.rst`, `doc/failures.rst` | review findings with their coverage, and design failures with cause and fix |
| `doc/ota.rst`, `doc/crossings.rst` | the OTA's offset design, and the record of `make crossings` |
| `doc/offset_seeds.rst`, `doc/offset_budget.rst` | tables generated from a CI run by `doc/offset_seeds.py` and `python3 -m kimladder.offset_budget --table` |
| `doc/kl_integrator4_layout.png` | the layout of integrator 4 |

## Design notes

- The prototype is prewarped for the LDI mapping (w0T = 0.1569) and node-scaled so that no integrator swings more than the output. The smallest branch is 0.6 pF. `circuit/ladder.py` writes the capacitor table.
- The terminations sample their own output in the integrating phase. Their half-clock advance is taken out of the first and last integrating capacitors (0.5 unit each).
- The input branch is raised once, by 0.97%, for the charge that it draws through the 5 kOhm source and the 1 kOhm prefilter resistor.
- Virtual grounds sit at VCMI = 0.30 V, where the NMOS carries the switch, and outputs at VCM = 0.60 V.
- While RST_N is low the phases run, every virtual ground is tied to VCMI and every output pair is shorted. The release is synchronised so that P1 is the first phase.
- The trim array swings 3 fF units per side between VREFP and VREFN into integrator 4. Against its 0.6 pF load termination, which the two ladder terminations halve at DC, that is 0.25 mV input-referred per code on the schematic. The drawn array's top-plate tabs raise it to about 0.31 mV over the whole span as extracted, and the trim probes read 0.31 to 0.39 mV over their few codes.
- The project's simulator setting is `method=gear reltol=1e-3 trtol=50 rshunt=1e12`, which the trim reads and the tones, step, power, trim span and VCM kick decks use. The start-up deck tightens it to `trtol=25`, and the phase bench to `reltol=1e-4 trtol=7`. A trim read at code 20 agreed with a `reltol=1e-4 trtol=7` run within 11 uV at `trtol=25` and 54 uV (0.2 LSB) at `trtol=50`, and that tight setting costs about five times the CPU. `rshunt` lets the supply-ramp start converge.
