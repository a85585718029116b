saturation: cascode and device margins of the whole CAMSI on its staircase
* ==============================================================================
* saturation.sp    Vds - Vdsat of cascodes and the devices under them
* ==============================================================================
* Device probes exist only in the schematic, so this deck runs in a
* configuration that never takes the drawn core.

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice
.include parts/staircase.spice

.param vdd=3.3 range_hi=1

* ------------------------------------------------------------------------------
* Margins at dark (end of the first level) and full scale (end of the last)
* ------------------------------------------------------------------------------
* Each measure is removed before it runs, so a failed one leaves no stale
* value and the expression that uses it stops the run. The booster MB and its
* load MBL are probed with the devices of the input path; both are off in the
* high range.
.control
set probes = ( n.xdut.xcore.xmc1a.nsg13_hv_nmos n.xdut.xcore.xmc3a.nsg13_hv_nmos n.xdut.xcore.xmc5a.nsg13_hv_nmos n.xdut.xcore.xm1a.nsg13_hv_nmos n.xdut.xcore.xm3a.nsg13_hv_nmos n.xdut.xcore.xm5a.nsg13_hv_nmos n.xdut.xcore.xmnc1.nsg13_hv_nmos n.xdut.xcore.xmnc2.nsg13_hv_nmos n.xdut.xcore.xmns1.nsg13_hv_nmos n.xdut.xcore.xmc6.nsg13_hv_pmos n.xdut.xcore.xmc7.nsg13_hv_pmos n.xdut.xcore.xm6a.nsg13_hv_pmos n.xdut.xcore.xm7a.nsg13_hv_pmos n.xdut.xcore.xmpc1.nsg13_hv_pmos n.xdut.xcore.xmpc2.nsg13_hv_pmos n.xdut.xcore.xmpi1.nsg13_hv_pmos n.xdut.xcore.xmfs.nsg13_hv_nmos n.xdut.xcore.xmb.nsg13_hv_nmos n.xdut.xcore.xmbl.nsg13_hv_pmos n.xdut.xout.xpass.nsg13_hv_pmos )
foreach probe $probes
  save @{$probe}[vds] @{$probe}[vdss] @{$probe}[ids]
end
save i(v.xnext.vsense) i(v.xpd.vsense) v(scale)
save v(out) v(in) v(xdut.x) v(xdut.vxref) v(xdut.vbpm) v(xdut.vbns) v(xdut.vbnc)
tran 0.5n 5u
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write saturation.raw iout iin scale

* A unit that the range leaves without current (units 2 to 4 of the legs and
* sinks in the low range, the follower's sink in the high range) has no
* margin to keep, and is listed as off.
let cascode_margin_v = 10
foreach probe $probes
  unlet vds_dark sat_dark vds_full sat_full ids_dark ids_full
  meas tran ids_dark find @{$probe}[ids] at=1.49u
  meas tran ids_full find @{$probe}[ids] at=4.99u
  if abs(ids_dark) < 100n & abs(ids_full) < 100n
    echo "margin $probe off ids $&ids_dark $&ids_full"
  else
    meas tran vds_dark find @{$probe}[vds] at=1.49u
    meas tran sat_dark find @{$probe}[vdss] at=1.49u
    meas tran vds_full find @{$probe}[vds] at=4.99u
    meas tran sat_full find @{$probe}[vdss] at=4.99u
    let margin = min(abs(vds_dark) - abs(sat_dark), abs(vds_full) - abs(sat_full))
    echo "margin $probe dark $&vds_dark $&sat_dark full $&vds_full $&sat_full margin_v $&margin"
    let cascode_margin_v = min(cascode_margin_v, margin)
  end
end

* Node voltages behind the margins
foreach node out in xdut.x xdut.vxref xdut.vbpm xdut.vbns xdut.vbnc
  unlet node_dark node_full
  meas tran node_dark find v($node) at=1.49u
  meas tran node_full find v($node) at=4.99u
  echo "node $node dark $&node_dark full $&node_full"
end
print cascode_margin_v
.endc

.end
