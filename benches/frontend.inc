* PHOTODIODE
Cpd pd 0 0.5p
Rpd pd in 50
Cpad in 0 100f

* MACRO AND COMPARATOR LOAD
Xdut in out iref t0 t1 t2 t3 vdd vss atrgc13
Cload out 0 150f
