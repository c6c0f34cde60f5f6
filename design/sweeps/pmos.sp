* pfet_g5v0d10v5 unit source-gate voltage at fixed drain currents against temperature
.include @HEADER@

Vsupply vdd 0 DC @SUPPLY@

* drain held a fixed step below the gate, as in the copy path
.subckt probe gate vdd current=1u
Iforce drain 0 DC {current}
Vstep shifted drain DC @DRAIN_STEP@
Efollow gate 0 shifted 0 1
Xdevice drain gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=@WIDTH@ l=@LENGTH@ ad=@AREA@ as=@AREA@ pd=@PERIMETER@ ps=@PERIMETER@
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
