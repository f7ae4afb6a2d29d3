* ============================================================================
* tx.sp  bench transmitter, PWL file sources behind 50 ohm
* ============================================================================

* Waveforms are read from tx_p.pwl and tx_n.pwl (build/bin/txgen) in the
* folder where ngspice runs. The file source sets no breakpoints, so the deck
* must hold its time step to 2 ps or less to resolve the 30 ps edges.
.subckt tx_source outp outn
atxp %vd([srcp 0]) tx_source_p
atxn %vd([srcn 0]) tx_source_n
.model tx_source_p filesource (file="tx_p.pwl" amploffset=[0] amplscale=[1])
.model tx_source_n filesource (file="tx_n.pwl" amploffset=[0] amplscale=[1])
rp srcp outp 50
rn srcn outn 50
.ends tx_source
