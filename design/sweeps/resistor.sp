* res_xhigh_po resistance against temperature
.include @HEADER@

Iforce 0 top DC @CURRENT@
Xbody top 0 0 sky130_fd_pr__res_xhigh_po w=@WIDTH@ l=@LENGTH@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp @TSTART@ @TSTOP@ @TSTEP@
wrdata @OUTPUT@ v(top)
.endc
.end
