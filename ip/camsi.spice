* ==============================================================================
* camsi.spice    CAMSI track-and-hold top level
* ==============================================================================

.include camsi_core.spice
.include camsi_bias.spice
.include camsi_clk.spice
.include camsi_out.spice
.include camsi_wake.spice

.subckt camsi VDD VSS IREF IN OUT CLK EN RANGE
xwake VDD VSS EN RANGE ENB RHI RHIB                            camsi_wake
xclk  VDD VSS CLK EN PHI PHIB                                  camsi_clk
xbias VDD VSS IREF ENB RHI VBP VBPC VBPM VBN VBNC VBNS VBA VXREF VBB camsi_bias
xcore VDD VSS IN OUT X PHI PHIB VBP VBPC VBPM VBN VBNC VBNS VBB RHI RHIB ENB camsi_core
xout  VDD VSS X OUT VBA VXREF ENB                              camsi_out
.ends camsi
