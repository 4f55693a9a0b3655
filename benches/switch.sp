kimladder switch on-resistance

* SUPPLIES AND GATES
vsupply vdd 0 {vdd}
vground vss 0 0
vgate_on on 0 {vdd}
vgate_off off 0 0

* SIGNAL LEVEL AND STEP
* The level source sets node a and the 1 mV source sits across the switch, so its current is dI for dV = 1 mV.
vlevel a 0 0.55
vstep b a 1m
xswitch a b on off vdd vss kl_switch

.control
set num_threads=1
save i(vstep)
dc vlevel 0.25 0.85 5m

* CHECK THE SWEEP
* Indices below assume 121 points from 0.25 V in 5 mV steps.
let points = length(i(vstep))
if points <> 121
  echo "error: switch sweep returned $&points points, expected 121"
  quit 1
end
let current = abs(i(vstep))
if vecmin(current) <= 1e-12
  echo "error: switch current vanished"
  quit 1
end

* ON-RESISTANCE
let ron_kohm = 1e-3 / current / 1e3
let signal_side = ron_kohm[30,110]
let virtual_ground = ron_kohm[0,20]
let ron_max_kohm = vecmax(signal_side)
let ron_vg_max_kohm = vecmax(virtual_ground)
let ron_at_075_kohm = ron_kohm[100]

* TIME CONSTANTS
* A signal-side switch serves one branch capacitor, 1 pF at most. The right-plate switches at
* VCMI and the virtual ground serve every branch on their plate, 2.25 pF in integrator 1.
let ron_c_signal_ns = vecmax(ron_kohm) * 1e3 * 1.0e-12 / 1e-9
let ron_c_plate_ns = ron_vg_max_kohm * 1e3 * 2.25e-12 / 1e-9
let ron_c_ns = ron_c_signal_ns
if ron_c_plate_ns > ron_c_ns
  let ron_c_ns = ron_c_plate_ns
end

print ron_max_kohm ron_vg_max_kohm ron_c_signal_ns ron_c_plate_ns ron_c_ns ron_at_075_kohm
.endc
.end
