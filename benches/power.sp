HELM-QUADSPLIT mission-mode supply power with the clock running
* ----------------------------------------------------------------------------
* power.sp  mission-mode supply power with the clock running
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias=1.4m
.param pin={pin_dbm}
.param vsrc={sqrt(8*50*1e-3*pow(10, pin/10))}
.include $ROOT/spice/quadsplit.spice

* ----------------------------------------------------------------------------
* macro in mission mode
* ----------------------------------------------------------------------------

* The bias current is drawn from vdd, so the figure counts it at the supply
* bench supply through a 1 nH lead, and the chip's ground return
vdd     vdds    0      {vdd}
lvdd    vdds    vdd    1n
lret    vss     vret   10p
rret    vret    0      20m
iibias  vdd     ibias  {ibias}
iith    vdd     ith    0
vten    test_en 0  0
vsel0   sel0    0  {vdd}
vsel1   sel1    0  0
vsel2   sel2    0  0
vsel3   sel3    0  0
vsel4   sel4    0  0

xdut rf_in lane1 lane2 lane3 lane4 ibias ith test_en sel0 sel1 sel2 sel3 sel4
+ comp vdd vss quadsplit
ccomp   comp    0  5f

vrf     src     0  sin(0 {vsrc} 24g)
rsrc    src     rf_in  50
rl1     lane1   0  50
rl2     lane2   0  50
rl3     lane3   0  50
rl4     lane4   0  50

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

* Current is averaged over 48 whole periods after 8 ns of settling
.options method=gear reltol=1e-4
.tran 1p 10n 0 1p
.meas tran supply_ma avg par('-1000*i(vdd)') from=8n to=10n
.meas tran mission_mw param='supply_ma*vdd'

* lane 1 gain from its swing, for the compression sweep
.meas tran lane1_pp_v pp v(lane1) from=8n to=10n
.meas tran lane1_gain_db param='10*log10(lane1_pp_v*lane1_pp_v/400/(1e-3*pow(10, pin/10)))'
.end
