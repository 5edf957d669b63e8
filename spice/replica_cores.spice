* the proposed and the stacked core in schematic, for the path-B comparison, each with
* the dummy bitline wire of the drawn core's extraction (15.5 fF on DBL, 10.6 fF on
* DBLB, 1.6 fF between them) less the cells' own 0.45 fF each
.subckt rcore_unstacked WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd
xcol dbl dblb PRE_N VVDD VDD VSS dummy_column
cbl dbl VSS 6.7f
cblb dblb VSS 1.8f
cblx dbl dblb 1.6f
.ends rcore_unstacked

.subckt rcore_stacked WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd_stacked
xcol dbl dblb PRE_N VVDD VDD VSS dummy_column
cbl dbl VSS 6.7f
cblb dblb VSS 1.8f
cblx dbl dblb 1.6f
.ends rcore_stacked
