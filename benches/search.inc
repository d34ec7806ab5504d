* Rail source with the threshold search
* The rail follows the deck's own source at src_pwl, or during the search a power-up to the
* corner's rail and, once reset is released, a slow ramp down through the falling threshold and
* back up through the rising one. At 0.5 mV/us across both windows the tap's and the comparator's
* lag puts the falling level about 3 mV low and the rising one 2 mV high.
.param search=0 search_fast=10k search_slow=0.5k
.param search_t1={30u+(vdd-1.08)/search_fast}
.param search_t2={search_t1+(1.08-0.97)/search_slow}
.param search_t3={search_t2+(0.97-0.95)/search_fast}
.param search_t4={search_t3+(1.00-0.95)/search_fast}
.param search_t5={search_t4+(1.13-1.00)/search_slow}
.param search_t6={search_t5+(vdd-1.13)/search_fast}
.csparam search_end={search_t6}
Vsearch search_rail 0 PWL(0 0 10u {vdd} 30u {vdd} {search_t1} 1.08 {search_t2} 0.97 {search_t3} 0.95
+ {search_t4} 1.00 {search_t5} 1.13 {search_t6} {vdd})
* The selector is a source, because ngspice garbles a long number put in place of a brace in an expression
Vselect select 0 {search}
Bsrc src 0 V = v(select)*v(search_rail) + (1-v(select))*v(src_pwl)
