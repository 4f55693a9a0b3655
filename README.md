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

Every figure below is from the schematic (no layout exists yet), simulated by ngspice with the kit's models, and names the run that made it. RESULTS_TABLE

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
- The simulator runs with `method=gear reltol=1e-3 trtol=50 rshunt=1e12` for every bench. A trim read at code 20 agreed with a `reltol=1e-4` run within 54 uV (0.2 LSB), and the tighter setting costs about five times the CPU. `rshunt` lets the supply-ramp start converge.
