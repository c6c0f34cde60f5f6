* nfet_g5v0d10v5 gate voltage at fixed drain currents against temperature
.include @HEADER@

* drain held a fixed step above the gate, as M2's gate-source drop holds M1's drain
.subckt probe gate current=1u
Iforce 0 drain DC {current}
Vstep drain shifted DC @DRAIN_STEP@
Efollow gate 0 shifted 0 1
Xdevice drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=@WIDTH@ l=@LENGTH@ ad=@AREA@ as=@AREA@ pd=@PERIMETER@ ps=@PERIMETER@
.ends probe

@PROBES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp @TSTART@ @TSTOP@ @TSTEP@
wrdata @OUTPUT@ @VECTORS@
.endc
.end
