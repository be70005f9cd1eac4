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
* No top level is drawn yet, so the nets between blocks carry estimates. Mirror
* nets get equal values, because their difference is leakage.
Cwire_lo    lo        vss 40f
Cwire_vblo  vb_lo     vss 20f
Cwire_lop   lop       vss 5f
Cwire_lon   lon       vss 5f
Cwire_dacp  dacp      vss 5f
Cwire_dacn  dacn      vss 5f
Cwire_coutp core_outp vss 30f
Cwire_coutn core_outn vss 30f
Cwire_outp  outp      vss 40f
Cwire_outn  outn      vss 40f
Cwire_balun ib_balun  vss 20f
Cwire_core  ib_core   vss 20f
Cwire_bleed ib_bleed  vss 20f
Cwire_dac   ib_dac    vss 20f
Cwire_ioutp ib_outp   vss 30f
Cwire_ioutn ib_outn   vss 30f
Cwire_cm    vcm_if    vss 40f
Cwire_quad  vb_quad   vss 40f

.ends upconverter
