* supply current from power-up, reset and two writes, code 16, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut_logic.sp
.param vdd=1.2 vagnd=0.6 iref=50n
* the kit's mos models have no newton limiting, so a step that runs into a buffer's start-up slew
* (a fold node rising 0.6 v in 0.4 us) drives its iterates to hundreds of volts and nan, and ngspice
* retries every smaller step from that nan; trtol = 1 keeps the truncation error at its own size, so
* the step shortens as the slew builds up instead of the run stopping
.options method=gear reltol=1e-4 trtol=1

vsup vdd 0 pwl(0 0 10u {vdd})
vin src 0 dc {vagnd}

* samplers tracking
vclk clk 0 pwl(0 0 10u {vdd})
vclkb clkb 0 0

.param reframp=1
.control
set num_threads=1
tran 2u 6m 0 1u uic
meas tran idd_avg avg i(vsup) from=5m to=6m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
meas tran logic_avg avg i(vlogic) from=5m to=6m
let logic_na = logic_avg * 1e9
echo "logic_na = $&logic_na"
.endc

* each block's share
.include supply_branches.sp
.end
