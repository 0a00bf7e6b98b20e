two-pole loop with a known T, for the tests of Tian's method

* ---------------------------------------------------------------------------
* tian_rc.sp    two-pole loop with a known loop gain
* ---------------------------------------------------------------------------

* Run with ngspice -b tian_rc.sp in this folder. The probes are placed as in
* the stability bench, and T = 7.5 / ((1 + jf/15.92 kHz) (1 + jf/212.2 kHz)).

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------

G1     B      0      A      0      1m
R1     B      0      10k
C1     B      0      1n
E1     E      0      B      0      1
RS     E      RET    1k
RIN    A      0      3k
C2     A      0      1n

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------

VT     A      RET    dc 0  ac 0
IT     0      A      dc 0  ac 0

.control
set wr_singlescale
alter @VT[acmag] = 1
ac dec 40 10 1e9
wrdata tian_rc_voltage.txt v(A) v(RET)
alter @VT[acmag] = 0
alter @IT[acmag] = 1
ac dec 40 10 1e9
wrdata tian_rc_current.txt i(VT)
quit
.endc

.end
