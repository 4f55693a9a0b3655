* The small-signal filter decks loosen the project's reltol to 3e-3 and chgtol to 1e-13, which
* takes a fifth of the Newton iterations out of a quiet typical run and moved no trim read by more
* than 8 uV. The full-scale decks (step, VCM kick, overload) and the power deck keep the project's
* settings. At reltol=3e-3 the VCM kick and overload decks stopped on "timestep too small" at
* slow_1p08V_0C while integrator 1's OTA slewed, and the power deck's common modes moved 0.25 mV.
.option reltol=3e-3 chgtol=1e-13
