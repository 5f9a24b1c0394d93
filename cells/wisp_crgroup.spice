* wisp_crgroup: one two-level charge-recycling group, the drawn core: the upper bit's data lines
* DU/DUB over the lower bit's DL/DLB (bits 0 over 1, or 2 over 3), with everything that acts on
* them and on the bit lines of the group's 8 columns (the upper bit's 4 columns and the lower
* bit's 4). Its write phases are made here, from CLK gated by the held mode (R27): only CLK and
* static mode, address and data nets enter.
*   EV   (CR window, CLK low, both edges about 0.5 ns late):  data-steered chain VDDAL - H1, L1 - H2, L2 - VSS. H1 is DU when
*        XU = 1, else DUB; H2 is DL when XL = 1, else DLB. The column's lines end at (VDDA, VDDA/2)
*        and (VDDA/2, 0). Each switch's gate gets EV through static transmission gates set by the
*        data, so a write moves only EV, EVB and the three steered gates.
*   COLF (CR window and its tail): the written upper column's VSSM floats (R6) and the written
*        lower column's VDDM floats (a flipping lower cell would otherwise pump the stack's middle
*        level through its pull-up: design notes). Other columns keep their rails.
*   EQ   (CLK high, after the window's tail): every column's pair is shorted on the bit lines
*        themselves (R19): upper pairs meet at 3VDDA/4, lower at VDDA/4. The upper equalisers are
*        PMOS whose common gate GK is pulled to 0 and then kicked below VSS by a MIM (R19, R28).
*        Columns not written carry equal or write-end levels; shorting them costs no charge.
*   FSDRV (FS window, CLK low): the full-swing write: D pulled to 0 for a 0, DB for a 1.
*   Preset steps (from wisp_phases, one preset at a time, on every column): PD dumps the lower
*        columns' lines to VSS, PL links each upper column's BBU (at VDDA) into its lower column's
*        BL (at 0), PS holds EQ off until the link is done; the EQ then brings the pairs to
*        3VDDA/4 and VDDA/4 (R18).
*   TO  (self-timed limit from wisp_phases) closes both windows if CLK stays low.
* Ports: CLK (clock, VDD logic); CRW FSWW (held mode: CR write, full-swing write); TO PS PD PL
* (VDD logic from wisp_phases); XU XL (held data); CS0..3 (held one-hot column address); DU DUB
* DL DLB (data lines, VDDA domain); BU/BBUk (upper columns' bit lines), BL/BBLk (lower columns');
* VSSM0..3 (upper columns' VSSM), VDDM0..3 (lower columns' VDDM); VSL (source line); VDDK (logic
* and gate supply, VDD); VDDAK (bootstrap driver supply, VDDA); VDDAL (top switches' line supply,
* VDDA); VDDA (n-wells, VDDM switches); VSS.
* Voltage ratings: GK swings from VDDAK to about -0.3 V. Every device on GK sees at most VDDA + 0.4
* = 1.8 V between any two terminals: the equalisers' gate to n-well (VDDA), the restore PMOS's gate
* (driven from VDDAK, never VDD) to drain, the pre-discharge NMOS's gate (0) to drain (GK).
* Sizes: switch resistances from the switch sweep (doc/design-notes.md, R7) at ss -40 C.
.subckt wisp_crgroup CLK CRW FSWW TO PS PD PL XU XL CS0 CS1 CS2 CS3 DU DUB DL DLB
+ BU0 BBU0 BU1 BBU1 BU2 BBU2 BU3 BBU3 BL0 BBL0 BL1 BBL1 BL2 BBL2 BL3 BBL3
+ VSSM0 VSSM1 VSSM2 VSSM3 VDDM0 VDDM1 VDDM2 VDDM3 VSL VDDK VDDAK VDDAL VDDA VSS
*
* ---- mode and data complements (static in a burst): minimum inverters
XICRN crwb CRW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICRP crwb CRW VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIFSN fswb FSWW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIFSP fswb FSWW VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIXUN xub XU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIXUP xub XU VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIXLN xlb XL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIXLP xlb XL VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- CR window: wcr = NOR3(CLK, crwb, TO), high while CLK is low in a CR write. Its series PMOS
* are 0.84 um so that its rise, which starts COLF and EV, is not slow
XWN0 wcr CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWN1 wcr crwb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWN2 wcr TO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP0 w1 CLK VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWP1 w2 crwb w1 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWP2 wcr TO w2 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* d1 = wcr delayed: about 0.35 ns on its rise (EV on after the equaliser is off) and 0.9 ns on
* its fall (EV off after the written word's wordline): two starved inverters of minimum devices
* (the input drives one gate of each stack; the other series devices are held on), R17: two
* toggling stages in place of a chain of inverters. The rise path has one held-on device a
* stack (da's NMOS, d1's PMOS), the fall path five (da's PMOS, d1's NMOS). d1's pull-up pair is
* 0.42 um: EV rises only 43 ps before the local wordline at sf (85 C, slow PMOS; phase_gaps,
* limit 50 ps, pending). At 0.84 um the gap was 239 ps there, but the pattern at fs then read
* 15 upper-level bits wrong (the fs upper write sits at the cell's trip point); at 0.42 um it
* reads 0 (rw_pattern at fs, extracted group)
XDAN1 da wcr da1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAN2 da1 VDDK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP1 da wcr da3 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP2 da3 VSS da4 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP3 da4 VSS da5 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP4 da5 VSS da6 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP5 da6 VSS da7 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAP6 da7 VSS VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN1 d1 da db1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN2 db1 VDDK db2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN3 db2 VDDK db5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN4 db5 VDDK db6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN5 db6 VDDK db7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN6 db7 VDDK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBP1 d1 da db3 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBP2 db3 VSS VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- EV = d1: rises about 0.35 ns after the window opens (after EQ is off) and falls about 0.9 ns
* after CLK rises, after the wordline (WLEN falls within two gates of CLK rising, the word line
* about 0.2 ns later). evb = !d1, EV = !evb: each drives only static transmission gates'
* junctions and the one gate steered through them (about 5 fF): 0.42/0.84 um
XEVBN evb d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEVBP evb d1 VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEVN ev evb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEVP ev evb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* ---- steering: static transmission gates (minimum) pass EV (or EVB) to the steered gate; the
* gate of a switch not chosen is held off by a minimum device set by the same data
* top switches (PMOS, active low): tpu gets EVB when XU = 1, else is held at VDDK
XTUN tpu XU evb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTUP tpu xub evb VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTUH tpu XU VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBN tpub xub evb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBP tpub XU evb VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTBH tpub xub VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* link gates, two levels: eu1 = EV when XU = 1 (L1 = DUB), eu0 = EV when XU = 0 (L1 = DU); then
* g11 = eu1 when XL = 1 (H2 = DL), g10 = eu1 when XL = 0 (H2 = DLB), g01, g00 likewise
XU1N eu1 XU ev VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1P eu1 xub ev VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1L eu1 xub VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0N eu0 xub ev VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0P eu0 XU ev VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0L eu0 XU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG11N g11 XL eu1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG11P g11 xlb eu1 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG11L g11 xlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG10N g10 xlb eu1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG10P g10 XL eu1 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG10L g10 XL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG01N g01 XL eu0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG01P g01 xlb eu0 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG01L g01 xlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG00N g00 xlb eu0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG00P g00 XL eu0 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG00L g00 XL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bottom gates: bg1 = EV when XL = 1 (L2 = DLB), bg0 = EV when XL = 0 (L2 = DL)
XB1N bg1 XL ev VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1P bg1 xlb ev VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1L bg1 xlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0N bg0 xlb ev VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0P bg0 XL ev VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB0L bg0 XL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- the chain (on the data lines; the mux joins them to the written column's bit lines)
* top: 2 um PMOS from VDDAL, 4.5 kohm at VDDA at ss -40 C: H1 (bit line, data line and the mux's
* PMOS half in series) settles within 10 mV of VDDA in about 2 ns of the 9 ns window
XSTU DU tpu VDDAL VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTB DUB tpub VDDAL VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* links: 1 um NMOS; they settle at VDDA/2, where a VDD-gated NMOS is 2-7 kohm um at every
* corner (switch sweep): tau about 0.4 ns on the two lines in series
XS11 DUB g11 DL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10 DUB g10 DLB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS01 DU g01 DL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS00 DU g00 DLB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom: 1 um NMOS to VSS, about 1 kohm below VDDA/4
XSB1 DLB bg1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB0 DL bg0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- preset steps, on each column's own lines (the mux's 1 um gates in series would make
* each step several ns at ss, R28). The data lines follow through the mux, which ALL holds on.
* dump: both lines of every lower column to VSS: 2 um NMOS, about 0.8 kohm at ss -40 C: tau
* 0.1 ns on a bit line (140 fF), within 5 mV of VSS in the 0.6 ns step at tt (1 ns at ss)
XPD0 BL0 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB0 BBL0 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 BL1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB1 BBL1 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 BL2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB2 BBL2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 BL3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB3 BBL3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* link: in each column address, the upper column's BBU (at VDDA) into the lower column's BL (at
* 0): 2 um NMOS, gate at VDD, about 1.5 kohm near VDDA/2 at ss: tau 0.1 ns on the two 140 fF
* lines in series. Its twin BU - BBL is held off (gate at VSS): it gives BU and BBL the same
* junction, so each pair stays matched
XPL0 BBU0 PL BL0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM0 BU0 VSS BBL0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 BBU1 PL BL1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM1 BU1 VSS BBL1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 BBU2 PL BL2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM2 BU2 VSS BBL2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL3 BBU3 PL BL3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM3 BU3 VSS BBL3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- column power: COLF = wcr | d1 (on as the window opens, off with EV, about 0.5 ns after
* CLK rises). Column k floats while COLF & CSk: vg_k = NAND(COLF, CSk) gates the 3 um NMOS VSSM
* switch (one cell's read current, <= 60 uA, with <= 25 mV drop; restores the rail in 0.2 ns);
* vp_k = !vg_k gates the 1 um PMOS VDDM switch (leakage and the rail's restore only)
XCFN0 colfb wcr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCFN1 colfb d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCFP0 cf1 wcr VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCFP1 colfb d1 cf1 VDDAK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCFIN colf colfb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCFIP colf colfb VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XV0A vg0 colf v0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0B v0 CS0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0C vg0 colf VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0D vg0 CS0 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0E vp0 vg0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0F vp0 vg0 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV0S VSSM0 vg0 VSL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV0P VDDM0 vp0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1A vg1 colf v1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1B v1 CS1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1C vg1 colf VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1D vg1 CS1 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1E vp1 vg1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1F vp1 vg1 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV1S VSSM1 vg1 VSL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV1P VDDM1 vp1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2A vg2 colf v2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2B v2 CS2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2C vg2 colf VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2D vg2 CS2 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2E vp2 vg2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2F vp2 vg2 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV2S VSSM2 vg2 VSL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV2P VDDM2 vp2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV3A vg3 colf v3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3B v3 CS3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3C vg3 colf VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3D vg3 CS3 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3E vp3 vg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3F vp3 vg3 VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XV3S VSSM3 vg3 VSL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV3P VDDM3 vp3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- column equalisers. EQ = CLK & CRW & !EV & !PS: from after EV has gone off (so never both:
* that would short VDDAL to VSS through the chain) to CLK falling (2 gates, 0.5 ns before EV),
* held off during a preset's restore, dump and link (PS). VDD logic: at ss -40 C a VDDA-supplied
* gate's pull-up has little overdrive, and EQ must start promptly after the preset's link
XE1N0 e1 ev VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1N1 e1 PS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1P0 e1x ev VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1P1 e1 PS e1x VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEQN0 eqb CLK eq1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQN1 eq1 CRW eq2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQN2 eq2 e1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQP0 eqb CLK VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQP1 eqb CRW VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQP2 eqb e1 VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQIN eq eqb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQIP eq eqb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* rg = EQ in the VDDA domain (0 / VDDAK): gates the four lower equalisers (on) and the GK restore
* PMOS (off). From VDDAK so that the restore PMOS's gate never exceeds VDDA + 0.4 V over GK
XRGN rg eqb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRGP rg eqb VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* kick, timed by GK itself: gkl = !GK (VDDAK inverter, PMOS-strong so that it trips low, near
* 0.4 V); kx = NAND(eq, gkl) falls once EQ is on and the pre-discharge has brought GK down, and
* rises as soon as EQ goes off. GK swings -0.36..1.4 V: the sensing devices' gates see at most
* VDDA + 0.45 V to their n-well or source
XKSN gkl GK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKSP gkl GK VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKXA kx eq kxa VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKXB kxa gkl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKXC kx eq VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKXD kx gkl VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GK: restore PMOS from VDDAK (on while EQ is off: GK = VDDA keeps the equalisers off with lines
* at VDDA); pre-discharge: three series NMOS (EQ, kx, kx) pull GK to 0 at the start of EQ
* (1.68 um each; once kx is low the two kx-gated devices, L 0.3 um, share the 0.45 V that GK sits
* below VSS, so neither leaks GK back up). At 0.84 um, on the extracted group (GK about 15 fF with
* its wire), GK took 1.25 ns from EQ rising to the kick at ss -40 C and the upper pairs started
* equalising late: preset_error 30.2 mV at ss; at 1.68 um 24.2 mV (preset bench, extracted)
XGKR GK rg VDDAK VDDAK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGKA gka eq VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGKB gkb kx gka VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
XGKC GK kx gkb VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
* bootstrap: 1 x 1 um MIM (2.6 fF; 2.0 fF at cap low, 3.5 fF at cap high) onto GK's about 9 fF:
* kx falling by VDDA kicks GK from 0 to about -0.3 V (-0.25 V at ff, -0.36 V at ss, where the
* switch is weakest); GK to the equalisers' n-well and to the restore PMOS's gate is then at most
* 1.7 V. Top plate (c0, capm) on GK, bottom plate (c1, metal 3, with the larger stray
* capacitance) on the driven node kx
XCB GK kx sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* upper equalisers: PMOS 1 um, gate GK (about -0.3 V: |Vgs| 1.3 V at 3VDDA/4, against 1.0 V
* at ss -40 C unkicked): about 1.5 ns to 1 % on a bit-line pair at ss; n-well at VDDA
XQU0 BU0 GK BBU0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQU1 BU1 GK BBU1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQU2 BU2 GK BBU2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQU3 BU3 GK BBU3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower equalisers: NMOS 0.42 um at VDDA/4 with a VDDA gate (Vgs about 1.0 V): about 3 kohm,
* tau 0.2 ns
XQL0 BL0 rg BBL0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQL1 BL1 rg BBL1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQL2 BL2 rg BBL2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQL3 BL3 rg BBL3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- full-swing write: FS window wfs = NOR3(CLK, fswb, TO), delayed on both edges by two starved
* inverters (about 0.5 ns) so that the selected column's precharge (ACC from wisp_phases) is off
* first; fsdb = !FSDRV. FSDRV & !XU pulls DU, FSDRV & XU pulls DUB, likewise DL/DLB. Drivers 1 um
* NMOS: an ordinary SRAM's write driver for one column (150 fF through the mux in about 1 ns)
XFWN0 wfs CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFWN1 wfs fswb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFWN2 wfs TO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFWP0 f1 CLK VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFWP1 f2 fswb f1 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFWP2 wfs TO f2 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFAN1 fa wfs fa1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAN2 fa1 VDDK fa2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAN3 fa2 VDDK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAP1 fa wfs fa3 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAP2 fa3 VSS fa4 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFAP3 fa4 VSS VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBN1 fsd fa fb1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBN2 fb1 VDDK fb2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBN3 fb2 VDDK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBP1 fsd fa fb3 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBP2 fb3 VSS fb4 VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFBP3 fb4 VSS VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3AN fsdb fsd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3AP fsdb fsd VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* fu0 = NOR(fsdb, XU) = FSDRV & !XU pulls DU; fu1 = NOR(fsdb, xub) pulls DUB; fl0, fl1 likewise
XFU0A fu0 fsdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFU0B fu0 XU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFU0C fx1 fsdb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFU0D fu0 XU fx1 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFU1A fu1 fsdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFU1B fu1 xub VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFU1C fx2 fsdb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFU1D fu1 xub fx2 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFL0A fl0 fsdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFL0B fl0 XL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFL0C fx3 fsdb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFL0D fl0 XL fx3 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFL1A fl1 fsdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFL1B fl1 xlb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFL1C fx4 fsdb VDDK VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFL1D fl1 xlb fx4 VDDK sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFDU DU fu0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDUB DUB fu1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDL DL fl0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFDLB DLB fl1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wisp_crgroup
