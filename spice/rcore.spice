.subckt rcore WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd
xcol dbl dblb PRE_N VVDD VDD VSS dummy_column
.ends rcore
