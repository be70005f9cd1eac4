* ----------------------------------------------------------------------------
* upconverter.spice   Top level of the up-converter macro
* ----------------------------------------------------------------------------
* bias block with both of its loops closed
.subckt bias_gm_closed vdd vss en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat vcm_if vb_lo vb_quad
xbias  vdd vss en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat pgate pgate vcm_if vcm_if vb_lo vb_quad bias_gm
.ends bias_gm_closed

.subckt upconverter vdd vss en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn

* bias and LO
xbias  vdd vss en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat vcm_if vb_lo vb_quad bias_gm_closed
xbalun vdd vss en lo vb_lo ib_balun lop lon lo_balun

* mixer and trim
xcore  vdd vss en lop lon ifp ifn vcm_if vb_quad ib_core ib_bleed dacp dacn core_outp core_outn gilbert_core
xdac   vdd vss en enb ib_dac vptat code5 code4 code3 code2 code1 code0 dacp dacn offset_dac

* output stages
xoutp  vdd vss en enb ib_outp core_outp outp output_stage
xoutn  vdd vss en enb ib_outn core_outn outn output_stage

* ----------------------------------------------------------------------------
* Wires between the blocks
* ----------------------------------------------------------------------------
* No top level is drawn yet, so the nets between blocks carry estimates from the
* floorplan's port-to-port lengths. Mirror nets get equal values, because their
* difference is leakage.
* begin generated wires
* Written by uplink/floorplan.py (make floorplan) from the drawn blocks; do not edit.
Cwire_lo        lo        vss 7.1f ; 89 um
Cwire_vb_lo     vb_lo     vss 11.3f ; 142 um
Cwire_ib_balun  ib_balun  vss 27.2f ; 341 um
Cwire_lop       lop       vss 15.2f ; 189 um
Cwire_lon       lon       vss 15.2f ; 189 um
Cwire_dacp      dacp      vss 10.9f ; 136 um
Cwire_dacn      dacn      vss 10.9f ; 136 um
Cwire_core_outp core_outp vss 7.8f ; 97 um
Cwire_core_outn core_outn vss 7.8f ; 97 um
Cwire_outp      outp      vss 4.1f ; 51 um
Cwire_outn      outn      vss 4.1f ; 51 um
Cwire_ib_core   ib_core   vss 33.6f ; 420 um
Cwire_ib_bleed  ib_bleed  vss 21.5f ; 268 um
Cwire_ib_dac    ib_dac    vss 43.7f ; 546 um
Cwire_ib_outp   ib_outp   vss 27.7f ; 346 um
Cwire_ib_outn   ib_outn   vss 27.7f ; 346 um
Cwire_vptat     vptat     vss 30.0f ; 375 um
Cwire_vcm_if    vcm_if    vss 28.6f ; 357 um
Cwire_vb_quad   vb_quad   vss 18.7f ; 233 um
* end generated wires

.ends upconverter
