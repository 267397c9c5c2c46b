* Bias generator start-up from 0 V

* Ramp the supply from 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5

xbias vin 0 nbias pbias ncascode pcascode ldo_bias

* Copy the reference branch
* The copy's drain follows nbias through an ideal bench source, so the copy
* sits at the bias of the diode itself and carries exactly the branch current.
xmcopy ncopy nbias 0 0 sg13_hv_nmos w=2u l=4u
vcopy nfollow ncopy 0
efollow nfollow 0 nbias 0 1

* Load nbias and ncascode with a cascoded sink
xmsink nsink nbias 0 0 sg13_hv_nmos w=2u l=4u
xmncascode vin ncascode nsink 0 sg13_hv_nmos w=2u l=4u
xcnbias nbias 0 cap_cmim w=18.3u l=18.3u
xcncascode ncascode 0 cap_cmim w=18.3u l=18.3u

* Load pbias and pcascode with a cascoded source
xmsource psource pbias vin vin sg13_hv_pmos w=2u l=4u
xmpcascode 0 pcascode psource vin sg13_hv_pmos w=2u l=4u
xcpbias pbias vin cap_cmim w=18.3u l=18.3u
xcpcascode pcascode vin cap_cmim w=18.3u l=18.3u

.control
save i(vcopy)
echo "biasstart: transient from 0 V"
tran 50n 50u uic

* Report the branch current at 50 us
let icopy = i(vcopy)
let ibias_na = icopy[length(icopy) - 1] * 1e9
echo "ibias_na = $&ibias_na"
.endc
.end
