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

* ------------------------------------------------------------------------------
* Wiring between the blocks
* ------------------------------------------------------------------------------
* Each block's own wiring comes with its extracted layout. The lines between
* the blocks are not drawn yet, so they are estimated for this floorplan: the
* bias block above the core's PMOS rows, the wake block at the core's right
* edge beside its range risers, the clock driver under the memory row's
* switch channel, and the output stage under the core between X and OUT.
* Every line is a 0.3 um signal track on Metal2 or Metal3 at 0.08 fF/um to
* the substrate (the kit's Metal2 area and fringe capacitance).
*                          length    layer
cw_vbp   VBP   VSS 8f    ; 100 um   Metal3 down to the input legs
cw_vbpc  VBPC  VSS 8f    ; 100 um   Metal3 down to the leg cascodes
cw_vbpm  VBPM  VSS 12f   ; 150 um   Metal3 to the mirror cascodes
cw_vbb   VBB   VSS 12f   ; 150 um   Metal3 to the booster's load
cw_vbn   VBN   VSS 16f   ; 200 um   Metal3 past the PMOS rows to the sinks
cw_vbns  VBNS  VSS 16f   ; 200 um   Metal3 past the PMOS rows to the sinks
cw_vbnc  VBNC  VSS 16f   ; 200 um   Metal3 past the PMOS rows to the cascodes
cw_vba   VBA   VSS 24f   ; 300 um   Metal3 across the core to camsi_out
cw_vxr   VXREF VSS 24f   ; 300 um   Metal3 across the core to camsi_out
cw_enb   ENB   VSS 40f   ; 500 um   Metal2 to the core, the bias block and camsi_out
cw_rhi   RHI   VSS 16f   ; 200 um   Metal3 to the core's risers and the bias block
cw_rhib  RHIB  VSS 4f    ; 50 um    Metal3 to the core's risers
cw_phi   PHI   VSS 4f    ; 50 um    Metal2 up to the switch channel
cw_phib  PHIB  VSS 4f    ; 50 um    Metal2 up to the switch channel
cw_x     X     VSS 5f    ; 60 um    Metal2 from the memory cascodes to camsi_out
cw_out   OUT   VSS 8f    ; 100 um   Metal2 from the sink cascodes to camsi_out
.ends camsi
