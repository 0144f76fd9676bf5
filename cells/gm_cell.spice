* ==============================================================================
* gm_cell.spice          noise-cancelling transconductor, both halves
* ==============================================================================

.subckt gm_cell XP XN EP EN IBN IBP VDD VSS

* ------------------------------------------------------------------------------
* Bias references
* ------------------------------------------------------------------------------
* IBN and IBP each carry 50 uA from the bias cell, into an NMOS and out of a
* PMOS diode. IBN is the bias cell's current that is flat in temperature,
* and IBP its PTAT current. The PMOS diode and its copies share an array
* cell with P1, and one copy feeds a diode that sets N1C's gate.
xnr   IBN   IBN   VSS   VSS   sg13_hv_nmos w=5u  l=2u    ng=1
xnc   CAS   CAS   VSS   VSS   sg13_hv_nmos w=1u  l=0.9u  ng=1

* ------------------------------------------------------------------------------
* Shunt-feedback stages
* ------------------------------------------------------------------------------
* N1 with its cascode N1C and its load P1 for both halves, as array cells.
* R_F feeds Y back to X, and P1 carries 56 times IBP. The I_aux sinks at X
* share their cell with the input loop's pair.
xn1   XP    XN    YP    YN    CAS   VSS   n1_array
xp1   YP    YN    IBP   CAS   XREF  T2    PQ    TG    VDD   p1_array
xrf   YP    YN    XP    XN    VSS   rf_pair

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* The shift current of each half drops across R_ls from the P3 gate down to
* Y, and the MIM capacitor across R_ls carries the signal past the P3
* gate's own load. The shift sources share their cell with the level-shift
* loop, and R_ls is four segments in series.
xsh   LSP   LSN   SHIFT LSPF  LSNF  GREF  TAIL  VDD   VSS   shift_array
xrls  LSP   LSN   YP    YN    VSS   rls_pair
xcls  LSP   LSN   YP    YN    cls_pair

* ------------------------------------------------------------------------------
* N2 tail
* ------------------------------------------------------------------------------
* N2 and R_S of both halves, the common-source path, are one array cell.
* R_S of both halves returns to NB, which the triode device M_T holds a
* few tens of millivolts above VSS. The replica is N2, R_S and M_T scaled
* down 384 times, with its gate at XREF, where the input loop holds the
* mean of XP and XN. Its drain drives both gates, so M_T sets NB where the
* replica carries its share of IBN, and N2 of both halves carries about
* 384 times that share. The replica's drain sits at the gate level rather
* than at the emitters' level, so channel-length modulation puts N2 from a
* tenth under that ratio at 0 C to 7 % over it at 85 C. Where NB sits only
* a few millivolts up, at the cold, high-resistance ends, M_T's gate has
* little hold on the current, which then follows R_S and V_X. The
* capacitor on TG sets the loop's dominant pole. Signal currents of the
* two halves cancel at NB.
xn2   EP    EN    XP    XN    NB    VSS   n2_array
xnq   PQ    IBN   VSS   VSS   sg13_hv_nmos w=3.42u l=2u   ng=1
xn2r  TG    XREF  N2R   VSS   sg13_hv_nmos w=20u  l=0.45u ng=2
xrsr  N2R   NBR   VSS   rppd w=1u l=11.62u b=0
xmtr  NBR   TG    VSS   VSS   sg13_hv_nmos w=8u   l=0.45u ng=1
xmt   NB    TG    VSS   VSS   sg13_hv_nmos w=3072u l=0.45u ng=256
xctg  TG    VSS   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* P3 and its replica
* ------------------------------------------------------------------------------
* P3 of both halves and its replica, a tenth of P3 over ten units of R_S3
* in series, are one array cell. The replica carries a tenth of P3's design
* current, so its gate is the level that both P3 gates must sit at.
xp3   EP    EN    LSP   LSN   GREF  VDD   VSS   p3_array
xnrp  GREF  IBN   VSS   VSS   sg13_hv_nmos w=19.6u l=2u ng=5

* ------------------------------------------------------------------------------
* Level-shift loop
* ------------------------------------------------------------------------------
* The pair, in the shift_array cell, compares the mean of the two P3 gates
* with the replica's gate and sets the shift current of both halves. The
* capacitor slows the loop,
* because a loop that followed the 5 MHz spacing of the closest test tones
* would turn the even-order products of node Y into IM3. R_z in series with
* the capacitor puts a zero near 3 MHz, without which the loop rang for
* microseconds behind its 100 ns input filters. The capacitor is four units
* of 40 um, because rule MIM.g allows at most 5,625 um2 for one MIM device.
xeat  TAIL  IBN   VSS   VSS   sg13_hv_nmos w=5u  l=2u    ng=1
xcz1  SHZ   VDD   cap_cmim w=40u l=40u
xcz2  SHZ   VDD   cap_cmim w=40u l=40u
xcz3  SHZ   VDD   cap_cmim w=40u l=40u
xcz4  SHZ   VDD   cap_cmim w=40u l=40u
xrz   SHIFT SHZ   VSS   rppd w=1u l=20u b=0

* ------------------------------------------------------------------------------
* Input common-mode loop
* ------------------------------------------------------------------------------
* A single finger of N1 at the bias current sets the level that both inputs
* are held at, and the pair moves the I_aux sinks to hold them there. N1
* then carries its design current whatever the DC level of a driver on the
* pins, whose current the sinks take up instead. The replica's current
* and the pair's tail T2 come from P1's array, and the pair shares the
* aux_array cell with the sinks.
xn1r  XREF  XREF  VSS   VSS   sg13_hv_nmos w=6.57u l=0.45u ng=1
xaux  XP    XN    SINK  XPF   XNF   XREF  D2    T2    VSS   aux_array
xeb4  D2    D2    VSS   VSS   sg13_hv_nmos w=5u  l=2u    ng=1
xeb5  SINK  D2    VSS   VSS   sg13_hv_nmos w=5u  l=2u    ng=1
xcc2  SINK  VSS   cap_cmim w=40u l=40u

* ------------------------------------------------------------------------------
* Loop input filters
* ------------------------------------------------------------------------------
* The two loop pairs see their four inputs through 100 ns low-pass filters. The
* pairs would otherwise rectify the signal swing of the pins and of the P3
* gates into a common-mode error at the tone spacing, and their loops would
* put it back on the P3 gates and the pins, where it mixes into IM3.
xflp  LSP   LSPF  VSS   rhigh w=0.5u l=36.8u b=0
xfln  LSN   LSNF  VSS   rhigh w=0.5u l=36.8u b=0
xfxp  XP    XPF   VSS   rhigh w=0.5u l=36.8u b=0
xfxn  XN    XNF   VSS   rhigh w=0.5u l=36.8u b=0
xclp  LSPF  VSS   cap_cmim w=26u l=26u
xcln  LSNF  VSS   cap_cmim w=26u l=26u
xcxp  XPF   VSS   cap_cmim w=26u l=26u
xcxn  XNF   VSS   cap_cmim w=26u l=26u
.ends gm_cell
