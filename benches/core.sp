iref core: the drawn core alone, fed by ideal sources in the sources' ratio, balanced where a equals b
.include ../ip/iref_core.spice

* Q3 takes 238 stacks against 53.42 for each branch source (scripts/make_sources.py)
.param q3_ratio = {238 / 53.42}

* SOURCES
Iset 0 set 13u
Vset set 0 0
Fa 0 a Vset 1
Fb 0 b Vset 1
Fc 0 c Vset {q3_ratio}
Rta ta 0 1g

xcore a b ta c 0 iref_core

.control
set num_threads=1
.include settled_op.inc
save v(a) v(b) v(ta)
dc Iset 5u 25u 0.05u
meas dc balance when v(a)=v(b)
meas dc va find v(a) when v(a)=v(b)
meas dc vta find v(ta) when v(a)=v(b)
let balance_ua = 1e6 * balance
let va_mv = 1e3 * va
let ta_ratio = vta / va
echo balance_ua = $&balance_ua
echo va_mv = $&va_mv
echo ta_ratio = $&ta_ratio
.endc
.end
