bias cell testbench

.include ../cells/bias.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
* rx is scaled about the res corner's own sheet resistance. .csparam hands the corner's rsh_rhigh and
* rxscale to the control block, which sets rsh_rhigh to their product with alterparam before the op.
.param rxscale=1
.csparam rsh_corner={rsh_rhigh}
.csparam rx_scale={rxscale}

vdd vdd 0 {vdd}
vss vss 0 0

* reference, sunk through a source impedance
iiref refs 0 {iref}
rrefpar refs 0 10g
rrefser refx refs 100k
vsref iref refx 0

* running, all-pass on, so that the fifth copy is measured too
vpd pds 0 0
vapon apons 0 {vdd}
rpd pds pd 1k
rapon apons ap_on 1k

xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 pd ap_on vdd vss bias

* dda bias diodes
vs1 ib1 d1 0
vs2 ib2 d2 0
vs3 ib3 d3 0
vs4 ib4 d4 0
vs5 ib5 d5 0
xd1 d1 d1 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd2 d2 d2 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd3 d3 d3 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd4 d4 d4 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd5 d5 d5 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* thermal voltage at the run temperature
but ut 0 v=8.617e-5*(temper+273.15)

.control
set num_threads=1
let rsh_scaled = rsh_corner * rx_scale
alterparam rsh_rhigh = $&rsh_scaled
reset
op

let ib = abs(vector(5))
let ib[0] = i(vs1)
let ib[1] = i(vs2)
let ib[2] = i(vs3)
let ib[3] = i(vs4)
let ib[4] = i(vs5)
let ibworst = ib[0]
let k = 1
while k < 5
  if abs(ib[k] - 50n) > abs(ibworst - 50n)
    let ibworst = ib[k]
  end
  let k = k + 1
end

* worst drain-source voltage of the mirrors and units
* xmn is left out because its current is not copied, only its gate voltage is used
let vds = vector(11)
let vds[0] = v(vdd) - v(iref)
let vds[1] = v(vdd) - v(ib1)
let vds[2] = v(vdd) - v(ib2)
let vds[3] = v(vdd) - v(ib3)
let vds[4] = v(vdd) - v(ib4)
let vds[5] = v(vdd) - v(vcn)
let vds[6] = v(vdd) - v(vbn)
let vds[7] = v(vbn)
let vds[8] = v(vcp)
let vds[9] = v(vdd) - v(xbias.gp)
let vds[10] = v(vdd) - v(ib5)
let vdsut = vecmin(vds) / v(ut)

let vgs_ut = v(xbias.gn) / v(ut)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vdd_vcp_v = v(vdd) - v(vcp)
let vbn_v = v(vbn)
let ib_na = ibworst * 1e9
let idd_na = -i(vdd) * 1e9
let unit_na = @n.xbias.xub0.nsg13_hv_nmos[ids] * 1e9
let idd_own_na = idd_na - 1e9 * (ib[0] + ib[1] + ib[2] + ib[3] + ib[4]) - 1e9 * i(vsref)
let vds_ut_min = vdsut
let margin_ut = vdsut - 4.6
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "vdd_vcp_v = $&vdd_vcp_v"
echo "vbn_v = $&vbn_v"
echo "ib_na = $&ib_na"
echo "unit_na = $&unit_na"
echo "rsh_rhigh_ohm = $&rsh_scaled"
echo "idd_na = $&idd_na"
echo "idd_own_na = $&idd_own_na"
echo "vds_ut_min = $&vds_ut_min"
echo "margin_ut = $&margin_ut"
echo "vcn_diode_ut = $&vgs_ut"
.endc

.end
