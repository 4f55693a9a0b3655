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

The table below is from the first landing, before the OTA was redesigned and integrator 4 was drawn, and is not updated yet. In the clean-clone run of commit c405cf3 (see CI cost) every row outside `signoff/pending` was met at its corners, with integrator 4 extracted and the other blocks from the schematic. offset_trimmed was met for all ten samples at all three corners, and offset_sigma_untrimmed read 1.37 mV at typ_1p20V_27C. Every figure below is from the schematic, simulated by ngspice with the kit's models at the corner of its column. The run is `make test` in a clean clone of the commit that added the ideal bench references (`.ci/run`, `signoff run signoff/kimladder.toml`, 48.6 minutes on 8 cores, verdict SIGNOFF OPEN).

| row | limit | typ_1p20V_27C | slow_1p08V_0C | fast_1p32V_105C |
|---|---|---|---|---|
| gain at 10 kHz (function, function_typical) | -0.5 to 0.5 dB | 0.067 dB | 0.033 dB | 0.082 dB |
| -3 dB frequency | 48.5 to 51.5 kHz | 49.90 kHz | 49.85 kHz | 49.95 kHz |
| DC gain, +/-0.1 V step | -0.2 to 0.2 dB | 0.069 dB | 0.034 dB | 0.084 dB |
| DC gain, +/-0.4 V step (own row) | -0.2 to 0.2 dB | 0.054 dB | 0.019 dB | 0.056 dB |
| attenuation at 200 kHz | at least 44 dB | 48.07 dB | 48.33 dB | 47.85 dB |
| 1.98 MHz against its 20 kHz alias | at least 10 dB | 14.09 dB | 15.12 dB | 13.08 dB |
| trim span, smaller of codes +63 and -63 (own row) | at least 12 mV | 15.95 mV | 15.88 mV | 16.02 mV |
| offset after trim, ten mismatch samples | at most 2.0 mV | 0.11 mV worst of 8 | 0.42 mV worst of 7 | 2.78 mV worst of 7, missed |
| power | at most 1.6 mW | 0.365 mW | | |
| phase margin, integrators 1 to 4 | at least 60 deg | | 96.9, 104.2, 100.8, 97.9 deg | |
| gain margin, integrators 1 to 4 (own rows) | at least 10 dB | | 19.3, 19.1, 19.4, 19.5 dB | |
| common-mode start-up, worst of three starts | at most 10 us | | 2.25 us | |
| switch R_on times 1 pF (own row) | at most 15 ns | | 7.74 ns | |
| phase non-overlap (own row) | at least 2 ns | 3.69 ns | 5.21 ns | 2.90 ns |
| early-phase lead (own row) | at least 0.3 ns | 1.56 ns | 2.23 ns | 1.24 ns |
| phase window (own row) | at least 210 ns | 245.3 ns | 243.1 ns | 246.4 ns |

The offset row is missed and stands in `signoff/pending`. At fast_1p32V_105C sample 1 trimmed to 0.1 mV at 27 C and read 2.78 mV at 105 C, so part of the untrimmed offset moves with temperature. Of the thirty trim runs, eight gave no figure. Four stopped on "timestep too small" and four failed the procedure's own check that a read moves less than 2% of an LSB a clock period. The untrimmed offsets of the nine typical samples that ran spread from -9.4 to +10.4 mV, far above the 2 mV sigma of the stretch row. The noise, model agreement, SFDR, logic and flow rows have no bench yet, because the z-domain model and the phase generator in SystemVerilog are not built.

Outside CI we ran the benches at the corners that no row asks for. Power reads 0.426 mW at fast_1p32V_105C, start-up settles in 2.25 us at fast_1p32V_105C, and the stability and switch benches pass at all three corners. Power at slow_1p08V_0C and start-up at typ_1p20V_27C stopped on "timestep too small" and gave no figure.

The filter costs 4.2 s of CPU for each simulated microsecond at typical with the filter benches' `trtol=25` (tones at typ_1p20V_27C, 142.2 us in 600 s on one thread, `signoff sim signoff/kimladder.toml tones`), and 2.9 s with the trim reads' `trtol=50` (the same bench in the first whole run). The thirty trim runs take three quarters of the CI time, so CI runs above its 30-minute aim.

## CI cost

A clean clone of commit c405cf3 ran `.ci/run` with an empty HOME in 1 h 13 min of wall time on 8 cores and 514.1 CPU-minutes (30,748 s user and 99 s system, `/usr/bin/time` of `.ci/run`). It was green. `signoff run` gave SIGNOFF OPEN for the filter, with only the rows of `signoff/pending` open, and SIGNOFF PASS for integrator 4 as drawn. The cost is over the 400 CPU-minute budget and far over the 240 aim, and cutting it is open.

An earlier clean clone of commit 3ff3830, with the same benches, used 435.6 CPU-minutes in 1 h 02 min. Measured from its run folders, the trim runs took about 248 of those minutes, the step bench 69, the trim span bench 49 and the tones bench 45. The two runs differ by 18% with the same work, so the CPU time of a loaded machine is noisy. Short runs of the trim with a 25 ns step limit agreed within 0.2 uV and saved 28%, and that limit is in both runs. The filter decks at the project's `trtol=50` have not been measured yet.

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
| VCM | input | 0.60 V common mode from the ADC |
| VREFP, VREFN | input | trim reference, 50 mV apart and centred on VCM |
| TRIM[5:0], TRIM_SIGN | input | static trim code, TRIM_SIGN high for negative codes |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| `circuit/ladder.py`, `circuit/kl_ladder.txt` | ladder synthesis and its generated capacitor table |
| `circuit/kl_*.spice` | one block a file, hand-written subcircuits |
| `benches/` | ngspice decks, and `harness.spice` with the source, clock, references and ADC load that every filter bench shares |
| `kimladder/` | measurement code (tones, step, start-up) and the production trim procedure |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst`, `doc/failures.rst` | review findings with their coverage, and design failures with cause and fix |

## Design notes

- The prototype is prewarped for the LDI mapping (w0T = 0.1569) and node-scaled so that no integrator swings more than the output. The smallest branch is 0.6 pF. `circuit/ladder.py` writes the capacitor table.
- The terminations sample their own output in the integrating phase. Their half-clock advance is taken out of the first and last integrating capacitors (0.5 unit each).
- The input branch is raised once, by 0.97%, for the charge that it draws through the 5 kOhm source and the 1 kOhm prefilter resistor.
- Virtual grounds sit at VCMI = 0.30 V, where the NMOS carries the switch, and outputs at VCM = 0.60 V.
- While RST_N is low the phases run, every virtual ground is tied to VCMI and every output pair is shorted. The release is synchronised so that P1 is the first phase.
- The trim array swings 3 fF units per side between VREFP and VREFN into integrator 4. Against its 0.6 pF load termination, which the two ladder terminations halve at DC, that is 0.25 mV input-referred per code.
- The project's simulator setting is `method=gear reltol=1e-3 trtol=50 rshunt=1e12`, which the trim reads and the tones, trim span and VCM kick decks use. The step, power and start-up decks tighten it to `trtol=25`, and the phase bench to `reltol=1e-4 trtol=7`. A trim read at code 20 agreed with a `reltol=1e-4 trtol=7` run within 11 uV at `trtol=25` and 54 uV (0.2 LSB) at `trtol=50`, and that tight setting costs about five times the CPU. `rshunt` lets the supply-ramp start converge.
