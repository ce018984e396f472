* IBIAS source of the transceiver
.subckt ibias_source vcc out on
* ideal PTAT reference, 200 uA at 27 C, ramping in with the supply as the transceiver's
* would, and gated by its own enable on (a logic level, 0 to vlogic)
bref nref 0 i=200u*(temper+273.15)/300.15*min(max(v(vcc)/1.8, 0), 1)*min(max(v(on)/vlogic, 0), 1)

* PMOS mirror, large so its own mismatch stays small
xmd nref nref vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=44u pd=44u
xmo out nref vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=44u pd=44u
.ends ibias_source
