kimladder power

.include $ROOT/circuit/kl_integrator1.spice
.include $ROOT/circuit/kl_integrator2.spice
.include $ROOT/circuit/kl_integrator3.spice
.include $ROOT/circuit/kl_integrator4.spice
.include $ROOT/circuit/kl_filter.spice
.include $ROOT/benches/harness.spice

* QUIET INPUT
vsourcep srcp 0 {vcm}
vsourcen srcn 0 {vcm}

.save i(vsupply) v(vdd) v(vcm_source) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.o3p) v(xdut.o3n) v(outp) v(outn)

* The average runs over 20 whole clock periods, from 10 us, well after the reset release.
* The same quiet run gives each OTA device's saturation margin, |Vds| less the model's Vdsat,
* which kimladder.headroom averages over the last 2 us. Integrator 4 is simulated as extracted,
* where devices have other names, so the margins come from the same OTA in integrators 1 to 3.
.control
set num_threads=1

* OTA DEVICES
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  save @n.xdut.xint1.xota.x{$dev}.nsg13_lv_pmos[vds] @n.xdut.xint1.xota.x{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  save @n.xdut.xint1.xota.x{$dev}.nsg13_lv_nmos[vds] @n.xdut.xint1.xota.x{$dev}.nsg13_lv_nmos[vdss]
end
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  save @n.xdut.xint2.xota.x{$dev}.nsg13_lv_pmos[vds] @n.xdut.xint2.xota.x{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  save @n.xdut.xint2.xota.x{$dev}.nsg13_lv_nmos[vds] @n.xdut.xint2.xota.x{$dev}.nsg13_lv_nmos[vdss]
end
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  save @n.xdut.xint3.xota.x{$dev}.nsg13_lv_pmos[vds] @n.xdut.xint3.xota.x{$dev}.nsg13_lv_pmos[vdss]
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  save @n.xdut.xint3.xota.x{$dev}.nsg13_lv_nmos[vds] @n.xdut.xint3.xota.x{$dev}.nsg13_lv_nmos[vdss]
end

tran 5n 20u 0 20n

* MEASURE GUARDS
* A failed measure leaves its vector at the start value, which no real figure reaches.
let failures = 0
let supply_current = 1
let supply_voltage = 0
let cm_error_1_mv = 1e9
let cm_error_2_mv = 1e9
let cm_error_3_mv = 1e9
let cm_error_4_mv = 1e9

* POWER
meas tran supply_current avg i(vsupply) from=10u to=20u > /dev/null
meas tran supply_voltage avg v(vdd) from=10u to=20u > /dev/null
if (supply_current = 1) | (supply_voltage = 0)
  let failures = failures + 1
end
let power = -1e3 * supply_current * supply_voltage

* OUTPUT COMMON MODES
* Each integrator's settled output common mode against VCM at its source, over the last 2 us.
let common_1 = 1e3 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(vcm_source))
let common_2 = 1e3 * ((v(xdut.o2p) + v(xdut.o2n)) / 2 - v(vcm_source))
let common_3 = 1e3 * ((v(xdut.o3p) + v(xdut.o3n)) / 2 - v(vcm_source))
let common_4 = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm_source))
meas tran cm_error_1_mv avg common_1 from=18u to=20u > /dev/null
meas tran cm_error_2_mv avg common_2 from=18u to=20u > /dev/null
meas tran cm_error_3_mv avg common_3 from=18u to=20u > /dev/null
meas tran cm_error_4_mv avg common_4 from=18u to=20u > /dev/null
if (cm_error_1_mv = 1e9) | (cm_error_2_mv = 1e9) | (cm_error_3_mv = 1e9) | (cm_error_4_mv = 1e9)
  let failures = failures + 1
end
if failures > 0
  echo "error: $&failures power or common-mode measurements failed"
  quit 1
end
echo "power_mw = $&power"
echo "cm_error_1_mv = $&cm_error_1_mv"
echo "cm_error_2_mv = $&cm_error_2_mv"
echo "cm_error_3_mv = $&cm_error_3_mv"
echo "cm_error_4_mv = $&cm_error_4_mv"

* SATURATION MARGINS
set margins = ( )
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  let margin_1_{$dev} = abs({@n.xdut.xint1.xota.x{$dev}.nsg13_lv_pmos[vds]}) - {@n.xdut.xint1.xota.x{$dev}.nsg13_lv_pmos[vdss]}
  set margins = ( $margins margin_1_{$dev} )
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  let margin_1_{$dev} = abs({@n.xdut.xint1.xota.x{$dev}.nsg13_lv_nmos[vds]}) - {@n.xdut.xint1.xota.x{$dev}.nsg13_lv_nmos[vdss]}
  set margins = ( $margins margin_1_{$dev} )
end
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  let margin_2_{$dev} = abs({@n.xdut.xint2.xota.x{$dev}.nsg13_lv_pmos[vds]}) - {@n.xdut.xint2.xota.x{$dev}.nsg13_lv_pmos[vdss]}
  set margins = ( $margins margin_2_{$dev} )
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  let margin_2_{$dev} = abs({@n.xdut.xint2.xota.x{$dev}.nsg13_lv_nmos[vds]}) - {@n.xdut.xint2.xota.x{$dev}.nsg13_lv_nmos[vdss]}
  set margins = ( $margins margin_2_{$dev} )
end
foreach dev tail inp inn topp topn pcp pcn atp a1p a2p atn a1n a2n
  let margin_3_{$dev} = abs({@n.xdut.xint3.xota.x{$dev}.nsg13_lv_pmos[vds]}) - {@n.xdut.xint3.xota.x{$dev}.nsg13_lv_pmos[vdss]}
  set margins = ( $margins margin_3_{$dev} )
end
foreach dev ncp ncn snkp snkn reff refs a3p a4p a3n a4n
  let margin_3_{$dev} = abs({@n.xdut.xint3.xota.x{$dev}.nsg13_lv_nmos[vds]}) - {@n.xdut.xint3.xota.x{$dev}.nsg13_lv_nmos[vdss]}
  set margins = ( $margins margin_3_{$dev} )
end
set wr_singlescale
set wr_vecnames
wrdata headroom.data $margins
.endc

.end
