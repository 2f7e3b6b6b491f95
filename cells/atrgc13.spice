.subckt atrgc13 in out iref t0 t1 t2 t3 vdd vss
Xbias iref vbst nsnk psrc nload vdd vss bias
Xinput in a vbst nsnk psrc vdd vss rgc_input
Xinter a d nload vdd vss interstage
Xtrim a d t0 t1 t2 t3 vdd vss trim_array
Xcs1 d x vdd vss cs1
Xcs2 x y vdd vss cs2
Xbuffer y out vdd vss out_buffer
.ends
