* The small-signal filter decks (tones, trim span, agree, supply) loosen the project's reltol to
* 3e-3 and chgtol to 1e-13, which takes a fifth of the Newton iterations out of a quiet typical run.
* The trim, step, power, VCM kick and overload decks keep the project's settings. With this
* setting the trim runs stopped on "timestep too small" at the synchroniser's capture at ff and
* 27 C, and the VCM kick and overload decks at slow_1p08V_0C while integrator 1's OTA slewed.
.option reltol=3e-3 chgtol=1e-13
