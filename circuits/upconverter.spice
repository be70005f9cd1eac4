* ----------------------------------------------------------------------------
* upconverter.spice   Top level of the up-converter macro
* ----------------------------------------------------------------------------
.subckt upconverter vdd vss en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn

* bias and LO
xbias  vdd vss en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat vcm_if vb_lo vb_quad bias_gm
xbalun vdd vss en lo vb_lo ib_balun lop lon lo_balun

* mixer and trim
xcore  vdd vss en lop lon ifp ifn vcm_if vb_quad ib_core ib_bleed dacp dacn core_outp core_outn gilbert_core
xdac   vdd vss en enb ib_dac vptat code5 code4 code3 code2 code1 code0 dacp dacn offset_dac

* output stages
xoutp  vdd vss en enb ib_outp core_outp outp output_stage
xoutn  vdd vss en enb ib_outn core_outn outn output_stage

.ends upconverter
