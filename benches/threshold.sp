HELM-QUADSPLIT decision threshold against temperature with RF off
* ----------------------------------------------------------------------------
* threshold.sp  threshold generator and dummy margin over temperature
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* conditions
* ----------------------------------------------------------------------------

.param ibias = 1.4m
* ith at its untrimmed setting
.param vith  = 0.41

* ----------------------------------------------------------------------------
* supplies and bench sources
* ----------------------------------------------------------------------------

vdd     vdd     0        {vdd}
vbench  bench   0        {vdd}
iibias  bench   ibias    {ibias}
vith    ith     0        {vith}

* ----------------------------------------------------------------------------
* bias and the six detectors, lanes in 50 ohm with no RF
* ----------------------------------------------------------------------------

rl1     lane1 0  50
rl2     lane2 0  50
rl3     lane3 0  50
rl4     lane4 0  50

xbias   ibias ith 0 vbq vrep vlane vdum vbn vbp vdd 0  bias
xdet1   lane1 vlane vbn det1 vdd 0  peakdet
xdet2   lane2 vlane vbn det2 vdd 0  peakdet
xdet3   lane3 vlane vbn det3 vdd 0  peakdet
xdet4   lane4 vlane vbn det4 vdd 0  peakdet
xdetd   0     vdum  vbn detd vdd 0  peakdet
xdetr   0     vrep  vbn detr vdd 0  peakdet

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------

.dc temp -5 85 5

* replica output minus lane 1's and the dummy's, as the comparator sees them
.meas dc threshold_m5c_mv find par('1000*(v(detr)-v(det1))') at=-5
.meas dc threshold_27c_mv find par('1000*(v(detr)-v(det1))') at=27
.meas dc threshold_85c_mv find par('1000*(v(detr)-v(det1))') at=85
.meas dc dummy_m5c_mv find par('1000*(v(detr)-v(detd))') at=-5
.meas dc dummy_85c_mv find par('1000*(v(detr)-v(detd))') at=85
.meas dc fall_pct param='100*(1-threshold_85c_mv/threshold_m5c_mv)'
.meas dc ith_ua find par('1e6*i(vith)') at=27

.end
