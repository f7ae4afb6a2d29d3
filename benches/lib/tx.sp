* ============================================================================
* tx.sp  bench transmitter, inline PWL sources behind 50 ohm
* ============================================================================

* The sources come from tx_pwl.sp (build/bin/txgen) in the folder where
* ngspice runs. Every PWL point is a breakpoint, so the step may grow
* between edges.
.include tx_pwl.sp

.subckt tx_source outp outn
xpwl srcp srcn tx_pwl
rp srcp outp 50
rn srcn outn 50
.ends tx_source
