* cmp-supply: stand-in comparator drawing {cmp_idd} from vdd to vss while en is high and
* {cmp_ipd} while it is low; out held at vss through 1 MOhm
.subckt comparator vdd vss inp inn out en
bdraw vdd vss i = v(en, vss) > 0.5*v(vdd, vss) ? {cmp_idd} : {cmp_ipd}
rout out vss 1meg
.ends
