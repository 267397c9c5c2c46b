LDO first stage currents in the regulator

* supply and reference through their source impedances
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* 10 mA at 1.2 V
rload vout 0 120
cload vout 0 100p

.control
save vout
save @n.xldo.xcore.xstage1.xcasnf.nsg13_hv_nmos[ids] @n.xldo.xcore.xstage1.xcasnr.nsg13_hv_nmos[ids]
save @n.xldo.xcore.xstage1.xboost.nsg13_hv_nmos[ids] @n.xldo.xcore.xstage1.xrboost.nsg13_hv_nmos[ids]

* take the operating point from a power-up
optran 0 0 0 50n 100u 10u
op
let settled = v(vout)
if abs(settled - 1.2) > 0.024
  echo "stage1: vout $&settled V is not in regulation, no figure"
  quit 1
end

* read the folded branches, which the load replica must keep alive, and the idle boosts
let branchfb = @n.xldo.xcore.xstage1.xcasnf.nsg13_hv_nmos[ids] * 1e9
let branchref = @n.xldo.xcore.xstage1.xcasnr.nsg13_hv_nmos[ids] * 1e9
let startboost = @n.xldo.xcore.xstage1.xboost.nsg13_hv_nmos[ids] * 1e9
let releaseboost = @n.xldo.xcore.xstage1.xrboost.nsg13_hv_nmos[ids] * 1e9
echo "fold_branch_fb_na = $&branchfb"
echo "fold_branch_ref_na = $&branchref"
echo "start_boost_idle_na = $&startboost"
echo "release_boost_idle_na = $&releaseboost"
.endc
.end
