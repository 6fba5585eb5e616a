* read static noise margin of the bitcell from butterfly curves
* Cell a has Q forced and gives QB(Q); cell b has QB forced and gives Q(QB).
* Bit lines and word line stay at VDD, so the access devices load the storage nodes as in a read.

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

xa bl blb wl vdd vss bitcell
xb bl blb wl vdd vss bitcell

vsweep force 0 0
vqa force xa.q 0
vqb force xb.qb 0

.dc vsweep 0 {vdd} 2m

.control
run
wrdata butterfly.txt v(xa.qb) v(xb.q)
.endc
.end
