dogtap saturation margin bench
* Vds against Vdsat of the summer and output devices, stability codes and both ends

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=512

.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

.include benches/common/core.inc

.control
* PSP gives vds and vdss with the polarity taken out, so both device types read positive
foreach code 0 16 144 272 512 1008 1023
  alterparam code = $code
  reset
  op
  echo "sat $code summer.xmbl $&@n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmbr $&@n.xdut.xbuf.xsummer.xmbr.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmbr.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmcnl $&@n.xdut.xbuf.xsummer.xmcnl.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmcnl.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmcnr $&@n.xdut.xbuf.xsummer.xmcnr.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmcnr.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmfn $&@n.xdut.xbuf.xsummer.xmfn.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmfn.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmabn $&@n.xdut.xbuf.xsummer.xmabn.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xsummer.xmabn.nsg13_hv_nmos[vdss]"
  echo "sat $code summer.xmpl $&@n.xdut.xbuf.xsummer.xmpl.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmpl.nsg13_hv_pmos[vdss]"
  echo "sat $code summer.xmpr $&@n.xdut.xbuf.xsummer.xmpr.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmpr.nsg13_hv_pmos[vdss]"
  echo "sat $code summer.xmcpl $&@n.xdut.xbuf.xsummer.xmcpl.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmcpl.nsg13_hv_pmos[vdss]"
  echo "sat $code summer.xmcpr $&@n.xdut.xbuf.xsummer.xmcpr.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmcpr.nsg13_hv_pmos[vdss]"
  echo "sat $code summer.xmfp $&@n.xdut.xbuf.xsummer.xmfp.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmfp.nsg13_hv_pmos[vdss]"
  echo "sat $code summer.xmabp $&@n.xdut.xbuf.xsummer.xmabp.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xsummer.xmabp.nsg13_hv_pmos[vdss]"
  echo "sat $code buffer.xmon $&@n.xdut.xbuf.xmon.nsg13_hv_nmos[vds] $&@n.xdut.xbuf.xmon.nsg13_hv_nmos[vdss]"
  echo "sat $code buffer.xmop $&@n.xdut.xbuf.xmop.nsg13_hv_pmos[vds] $&@n.xdut.xbuf.xmop.nsg13_hv_pmos[vdss]"
  echo "pin $code $&v(out)"
end
.endc
.end
