* ==============================================================================
* photodiode.spice    Monitor photodiode with its source impedance
* ==============================================================================
* The bench places the photocurrent source from K to A. The 0 V source
* measures the current that really enters IN, so the shunt is not charged
* to CAMSI. cpd is the junction capacitance, 2 pF unless a bench sets it.

.subckt photodiode K A IN cpd=2p
cj     K  A   {cpd}
rshunt K  A   1g
vsense A  AS  0
rs     AS IN  100
.ends photodiode
