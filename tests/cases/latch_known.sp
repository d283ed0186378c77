* latch_known: a stand-in latch held or not at the operating point
* ============================================================================
* latch_known.sp   the hold of benches/latch.inc
* ============================================================================
* The test writes point.sp with vdd, mode, w1 and w2 and copies
* benches/latch.inc beside this deck. In mode 0 each latch node sits on
* 1 Mohm from mid-supply, so the operating point finds both at vdd/2
* unless .ic holds them. Mode 1 ties the nodes to w1 and w2 (fractions of
* vdd) through sources, which no .ic moves, and mode 2 names the nodes
* otherwise, so that the hold finds no node. By hand: mode 0 prints
* held = 1; mode 1 prints it only if w1 <= 0.25 and w2 >= 0.75; mode 2
* stops on an error.

.include point.sp
.csparam vdd = {vdd}

.subckt stand_in mid
R1 mid xctrl_w1 1meg
R2 mid xctrl_w2 1meg
C1 xctrl_w1 0 10f
C2 xctrl_w2 0 10f
.ends stand_in

.subckt stand_in_tied mid
V1 xctrl_w1 0 {w1*vdd}
V2 xctrl_w2 0 {w2*vdd}
.ends stand_in_tied

.subckt stand_in_renamed mid
R1 mid w1 1meg
R2 mid w2 1meg
C1 w1 0 10f
C2 w2 0 10f
.ends stand_in_renamed

VDD VDD 0 {vdd}
RA VDD MID 10k
RB MID 0 10k
.if (mode == 0)
Xdut MID stand_in
.elseif (mode == 1)
Xdut MID stand_in_tied
.else
Xdut MID stand_in_renamed
.endif

.tran 1n 10n
.control
run
.endc
.include latch.inc
.control
echo "held = 1"
.endc

.end
