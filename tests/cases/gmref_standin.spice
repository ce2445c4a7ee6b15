* gmref stand-in whose currents rise in proportion to vcc, 100 uA/V into
* tailref and 2 uA/V into trimref, with no second state
.subckt gmref tailref trimref vcc vss
gtail vcc tailref vcc vss 1e-4
gtrim vcc trimref vcc vss 2e-6
rvb vb vss 1k
rbase vcc vb 1k
reb eb vss 1k
rstart start vss 1k
.ends gmref
