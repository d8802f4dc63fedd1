* cmp-stuck-low: stand-in comparator whose output is held at vss whatever its inputs and en
.subckt comparator vdd vss inp inn out en
rout out vss 1k
.ends
