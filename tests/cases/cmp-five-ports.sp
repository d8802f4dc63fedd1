* cmp-five-ports: a comparator subcircuit without its en port, which every bench must refuse
.subckt comparator vdd vss inp inn out
rout out vss 1k
.ends
