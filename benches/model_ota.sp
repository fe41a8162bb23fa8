transconductance of one rb_ota against vtune, outputs held by its node's divider and large caps
.options method=gear reltol=1e-4
.csparam vt0_level={vt0}
.csparam vt1_level={vt1}
.csparam vt2_level={vt2}
.csparam vt3_level={vt3}
.csparam vt4_level={vt4}
.csparam vt5_level={vt5}
.csparam vt6_level={vt6}
.csparam vt7_level={vt7}
.include benches/supplies.spice
vbench vbench 0 3.3
ibias vbench ibias dc {ibias_ua*1u}
ven en 0 {vdd}
vcal cal 0 0
xbias ibias en cal ib1 ib2 ib3 ib4 ib5 ib6 idac vcm vrefp vrefn vdda 0 rb_bias
xmd2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
xmd3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
xmd4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xmd5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u
xmd6 ib6 ib6 0 0 sg13_hv_nmos w=2u l=2u
vdac idac 0 0

vvt vtune 0 {vt0}
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
xota inp inn outp outn vtune cms vcm ib1 en vdda 0 rb_ota

* the node's divider, as in rb_biquad
xrp outp cms 0 rppd w=0.5u l=3250u b=0
xrn outn cms 0 rppd w=0.5u l=3250u b=0
xfp outp cms cap_cmim w=10u l=10u
xfn outn cms cap_cmim w=10u l=10u

* outputs held at ac, free at dc; the sense sources carry the short-circuit current
vsp outp hp dc 0 ac 0
vsn outn hn dc 0 ac 0
chp hp 0 1u
chn hn 0 1u

.control
set num_threads=1

* figures are echoed only after the last analysis, since a convergence note on stderr can split
* a line that is still in stdout's buffer
let vt_list = vector(8)
let gm_list = vector(8)
let go_list = vector(8)
foreach point 0 1 2 3 4 5 6 7
  let vt = vt{$point}_level
  alter vvt dc = $&vt
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter vsp acmag = 0
  alter vsn acmag = 0
  ac lin 1 1k 1k
  let const.vt_list[$point] = vt
  let const.gm_list[$point] = real(i(vsp) - i(vsn))
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  alter vsn acphase = 180
  ac lin 1 1k 1k
  let const.go_list[$point] = -real(i(vsp) - i(vsn))
  alter vsn acphase = 0
end
foreach point 0 1 2 3 4 5 6 7
  let vt = const.vt_list[$point]
  let gm_val = const.gm_list[$point]
  let go_val = const.go_list[$point]
  echo "fig gm_vt_$point = $&vt"
  echo "fig gm_gm_$point = $&gm_val"
  echo "fig gm_go_$point = $&go_val"
end
.endc
.end
