* wisp_phases: the macro's shared phases from both clock edges (R2): the write window and the
* wordline of writes, the hold of the control's latches, the read chain, the precharge and access
* controls, and the preset's steps. The charge-recycling phases (EQ, EV, COLF) and the full-swing
* drive are made in each CR group from CLK and the held mode (R27); this block makes only what
* both write modes share, the reads and the presets.
*   W    = !CLK & (CRW | FSWW) & !TO: the write window, CLK falling to the next CLK rising. TO is a
*          self-timed limit (about 40 ns of CLK low at tt) that ends the window if CLK stops.
*   WLEN = W & Wd in writes: on about 0.4 ns after CLK falls (after the CR groups' EV, about
*          0.2 ns), off two gates after CLK rises (before their EV goes off).
*   HOLD = W | Wh: the control's latches hold from the window's start until about 0.5 ns after
*          CLK rises, after the CR groups' EV and COLF are off, so no new address, data or mode
*          reaches the array while the last write's wordline, chain or rails are on.
*   ACC  = FSWW & HOLD in full-swing writes (the selected column's precharge off), and the read
*          window in reads. PCH = !WSEL & !(HOLD & CRW): the precharges are on outside
*          charge-recycling mode, once the last CR window is over. PCHU, the upper bits'
*          precharge, is PCH or the preset's restore step.
*   Read: CV = TQ xor REF, where TQ toggles on each read through the same register and hold latch
*          as the row address, and REF is TQ latched while CLK is high: CV rises when this read's
*          control outputs have arrived (however long the control and its hold took). The row
*          decoder's wait, the first-read restore wait (FIRSTR), the wordline and the signal time
*          follow as before; SAE fires the sense amplifiers.
*   Preset (a CR write with PRESET, CLK high, R18/R28): pst = CLK & PRESET & CRW, once HOLD and
*          the latches behind it have settled. ALL joins every column to the data lines for the
*          whole step sequence. Two timed steps: first the restore (PCHU: the upper lines to VDDA,
*          where a full-swing write or the aged state left them) and, at the same time, the dump
*          (PD: the lower lines to VSS; they are not restored first, since the dump sets them
*          whatever they held); then the link (PL: an upper line into a lower one); then PS falls
*          and the CR groups' EQ runs with the string on (PW) until CLK falls. The steps never
*          overlap (a gap of two minimum inverters between them). Restore and dump share one
*          step so that the equalise, the last step, keeps most of CLK high (design notes: a
*          dump step of its own left the equalise 1.6 ns at ss 85 C after a full-swing write).
* Ports: CLK CRW FSWW PRESET FIRSTR WSEL TQ (VDD logic, from the clock buffer and wisp_ctrl);
* outputs WLEN HOLD PCHU PCH ACC SAE TO PS PD PL PW PWB ALL (VDD logic); VDD (phase supply), VSS.
* Loads: WLEN the row decoder's 4 gates and wire (about 10 fF); HOLD the control's 14 latch gates
* (about 27 fF); ACC, PCHU and PCH 4 mux slices (about 10 fF each); SAE 4 sense amplifiers; TO, PS two
* CR groups; PD, PL the two CR groups' 2 um dump and link gates; ALL 4 mux slices; PW/PWB the
* string's switches.
* ---- mode: wrb = NOR(CRW, FSWW) (static in a burst), wr = !wrb; clkb = !CLK
.subckt wisp_phases CLK CRW FSWW PRESET FIRSTR WSEL TQ WLEN HOLD PCHU PCH ACC SAE TO PS PD PL PW PWB ALL
+ VDD VSS
XGWRNA wrb CRW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWRNB wrb FSWW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWRPA gwr_x CRW VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWRPB wrb FSWW gwr_x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIWRN wr wrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIWRP wr wrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICKN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICKP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- self-timed limit. While CLK is low in a write, ts charges a 23 fF MIM through two 0.42 x 8 um
* PMOS in series (about 0.8 uA at tt, gates at VSS): TO rises about 40 ns after CLK falls at tt
* (clock_stop bench). CLK high or no write resets ts at once. No static current: the source PMOS
* is off outside the window. Each write pays the long devices' channel charge and 10 ns of the
* current (about 40 fJ, write_energy's split)
XGTONA tgon clkb gto_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTONB gto_x wr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTOPA tgon clkb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGTOPB tgon wr VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTS0 t0 tgon VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTS1 t1 VSS t0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTS2 ts VSS t1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNTS ts tgon VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCTS ts VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* slow-ramp receiver: a 1 um long NMOS limits the crowbar current while ts ramps
XITO1N tob ts VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XITO1P tob ts VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XITO2N TO tob VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XITO2P TO tob VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ---- the write window W = NOR3(CLK, wrb, TO)
XGWNA w CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWNB w wrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWNC w TO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWPA gw_x CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWPB gw_y wrb gw_x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWPC w TO gw_y VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Wdd: W delayed by three starved stages (minimum-length devices, R17: each stage's input is
* one minimum gate; the other series devices of each stack are held on), about 0.6 ns on its rise
* and 1.1 ns on its fall at tt: WLEN = W & Wdd rises after the CR groups' EV (0.35 ns after CLK
* falls) and HOLD = W | Wdd falls after their EV goes off (0.9 ns after CLK rises)
XSD1N0 wd1 w sd1_n0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1N1 sd1_n0 VDD sd1_n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1N2 sd1_n1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P0 wd1 w sd1_p0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P1 sd1_p0 VSS sd1_p1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P2 sd1_p1 VSS sd1_p2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P3 sd1_p2 VSS sd1_p3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P4 sd1_p3 VSS sd1_p4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1P5 sd1_p4 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N0 wd2 wd1 sd2_n0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N1 sd2_n0 VDD sd2_n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N2 sd2_n1 VDD sd2_n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N3 sd2_n2 VDD sd2_n3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N4 sd2_n3 VDD sd2_n4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N5 sd2_n4 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2P0 wd2 wd1 sd2_p0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2P1 sd2_p0 VSS sd2_p1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2P2 sd2_p1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3N0 wdb wd2 sd3_n0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3N1 sd3_n0 VDD sd3_n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3N2 sd3_n1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P0 wdb wd2 sd3_p0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P1 sd3_p0 VSS sd3_p1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P2 sd3_p1 VSS sd3_p2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P3 sd3_p2 VSS sd3_p3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P4 sd3_p3 VSS sd3_p4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P5 sd3_p4 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD4N wd wdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD4P wd wdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wh9: pq = Wdd | !PRESET (wdb = !Wdd) with its fall delayed by two stages whose pull-up is two
* series PMOS (about 0.3 ns at tt): the preset chain starts only this long after HOLD falls, once
* the control's latches have passed this cycle's PRESET (a held PRESET of the last cycle must not
* start a second preset at CLK rising). With PRESET low, as in every write of a burst, these
* stages do not move
XGPQNA pq wdb gpq_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPQNB gpq_x PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPQPA pq wdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPQPB pq PRESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH7A wh7 pq sh7_a VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH7B sh7_a VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH7N wh7 pq VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH8N wh8 wh7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH8P wh8 wh7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH9A wh9 wh8 sh9_a VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH9B sh9_a VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH9N wh9 wh8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* HOLD = W | Wdd, driven for the control's 14 latch gates (about 29 fF): 0.84/1.68 um
XGHDNA holdn w VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHDNB holdn wd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHDPA ghd_x w VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGHDPB holdn wd ghd_x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIHDN HOLD holdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIHDP HOLD holdn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* ---- read chain. Slow delays: inverter pairs of long channel (they move in reads only, so their
* energy is the read's, not the write's)
* control outputs arrived: REF holds TQ from CLK rising (kit latch, transparent while CLK is low);
* CV = TQ xor REF (kit xor2). Kit cells like the control's, so CV tracks its delay
XREF TQ CLK VSS VSS VDD VDD tqref sky130_fd_sc_hd__dlxtn_1
XCV TQ tqref VSS VSS VDD VDD cv sky130_fd_sc_hd__xor2_1
* row decoder's wait: 2 stages (L 0.5 um), about 0.35 ns at tt: RS follows the control's row
* address through three gates of wisp_rowdec
XIA1N a1 cv VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA1P a1 cv VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIA2N ra a1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA2P ra a1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* restore wait on the first read after CR writes: 2 slow stages (L 0.7 um), about 0.7 ns at tt: the
* precharge starts when HOLD falls (about 0.3-0.5 ns after CLK) and restores lines from 0 V in
* about 1.5 ns at ss -40 C with 3 um devices
XIF1N f1 ra VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIF1P f1 ra VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIF2N raf f1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIF2P raf f1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIRAFN rafb raf VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIRAFP rafb raf VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ro = NAND(rafb, FIRSTR): low while a first read still waits; ra2 = ra & ro
XGRONA ro rafb gro_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRONB gro_x FIRSTR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGROPA ro rafb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGROPB ro FIRSTR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGA2NA ra2n ra ga2_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGA2NB ga2_x ro VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGA2PA ra2n ra VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGA2PB ra2n ro VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA2BN ra2 ra2n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIA2BP ra2 ra2n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wordline one gap after the precharge goes off
XIW1N w1 ra2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIW1P w1 ra2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIW2N ra2d w1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIW2P ra2d w1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
* signal time: 4 slow stages (L 0.8 um) and the SAE buffer, about 1.1 ns at tt from ra2 to SAE: the
* wordline is up 0.45 ns after ra2, so the cell has about 0.6 ns (about 0.25 V of signal at tt).
* Both paths are inverter delays and slow down together with the cell at ss
XIS1N s1 ra2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS1P s1 ra2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIS2N s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS2P s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIS3N s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS3P s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIS4N s4 s3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIS4P s4 s3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XISE1N saen s4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XISE1P saen s4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XISE2N SAE saen VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XISE2P SAE saen VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XISD1N sd1 saen VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XISD1P sd1 saen VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XISD2N saedb sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XISD2P saedb sd1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ---- WLEN = (W & Wd) | (ra2d & !SAE), driven for the row decoder's 4 gates and wire (10 fF)
XGWWNA wlwn w gww_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWWNB gww_x wd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWWPA wlwn w VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWWPB wlwn wd VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWR2NA wlrn ra2d gwr2_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWR2NB gwr2_x saen VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWR2PA wlrn ra2d VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWR2PB wlrn saen VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGWLNA WLEN wlwn gwl_x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWLNB gwl_x wlrn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWLPA WLEN wlwn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGWLPB WLEN wlrn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ACC = (FSWW & HOLD) | (ra2 & !SAE delayed)
XGAWNA accwn FSWW gaw_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAWNB gaw_x HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAWPA accwn FSWW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGAWPB accwn HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGARNA accrn ra2 gar_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGARNB gar_x saedb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGARPA accrn ra2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGARPB accrn saedb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGACNA ACC accwn gac_x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGACNB gac_x accrn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGACPA ACC accwn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGACPB ACC accrn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ---- preset steps. pst = CLK & PRESET & CRW & !whd (the preset write's CLK-high half, once
* this cycle's PRESET has arrived); wh9 = !whd
XGPSNA pstn CLK gps_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSNB gps_x PRESET gps_y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSNC gps_y CRW gps_z VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSND gps_z wh9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSPA pstn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSPB pstn PRESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSPC pstn CRW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSPD pstn wh9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPSN pst pstn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPSP pst pstn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ALL = pst: every mux column on the data lines (4 mux slices' select NORs, about 8 fF)
XIALLN ALL pstn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIALLP ALL pstn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* step delays: t1 (restore and dump) an inverter pair of L 1.8 um (about 1.8 ns at ss -40 C, where
* the upper lines' 3 um precharge takes about 1.7 ns from 0 V: |Vgs| is VDDA, 1.30 V, against a
* cold |Vt| near 1 V); t3 (link) one inverter of L 1.5 um (t3a), loaded by the gates of an L
* 1.5 um NMOS/PMOS pair (XIT3L: the load that a second L 1.5 um inverter gave it, which sets the
* step's width, about 0.35 ns at tt and 0.75 ns at ss -40 C; the link settles in about 0.6 ns
* there), then three minimum inverters (t3, t3c, t3g) before the equalise starts; t1 likewise
* passes two (t1c, t1g) before the link. These gaps are only non-overlap margins (the next
* step's gate is as deep as the last one's).
XIT1AN t1a pst VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1AP t1a pst VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIT1BN t1 t1a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1BP t1 t1a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIT1CN t1c t1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1CP t1c t1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1DN t1g t1c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1DP t1g t1c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3AN t3a t1g VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3AP t3a t1g VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIT3LN VSS t3a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3LP VDD t3a VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIT3BN t3 t3a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3BP t3 t3a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3CN t3c t3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3CP t3c t3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3DN t3g t3c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3DP t3g t3c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* restore: rstn = NAND(pst, t1c) (pst & !t1); pchq = NOR(WSEL, HOLD & CRW & !WSEL) = !WSEL &
* !(HOLD & CRW) (the NAND3 keeps still in a CR burst, where WSEL is high), pchn = !pchq;
* PCH = !pchn and PCHU = NAND(pchn, rstn) = PCH | restore, each driven for 4 mux slices (10 fF).
* Outside charge-recycling mode the precharges stay on (a full-swing write turns off only its own
* column's, by ACC); after CR writes they come on once the last CR window is over
XGRSNA rstn pst grs_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRSNB grs_x t1c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRSPA rstn pst VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGRSPB rstn t1c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIWSN wselb WSEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIWSP wselb WSEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCNA hcn HOLD ghc_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCNB ghc_x CRW ghc_y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCNC ghc_y wselb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCPA hcn HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCPB hcn CRW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGHCPC hcn wselb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIHCN hc hcn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIHCP hc hcn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPC0NA pchq WSEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPC0NB pchq hc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPC0PA gpc0_x WSEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPC0PB pchq hc gpc0_x VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPC0N pchn pchq VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPC0P pchn pchq VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* PCH = !pchn for the lower bits' precharge (4 mux slices' 1 um NAND inputs and wire, about 15 fF)
XIPCLN PCH pchn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPCLP PCH pchn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPCNA PCHU pchn gpc_x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPCNB gpc_x rstn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPCPA PCHU pchn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPCPB PCHU rstn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* dump, with the restore: PD = pst & !t1: pdn = NAND(pst, t1c), PD = !pdn, driven for the two CR
* groups' sixteen 2 um dump gates and their wire: 0.84/1.68 um
XGPDNA pdn pst gpd_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPDNB gpd_x t1c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPDPA pdn pst VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPDPB pdn t1c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPDN PD pdn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPDP PD pdn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* link: PL = t1g & t3a (t3a: t1g through the L 1.5 um inverter, the step's delay)
XGPLNA pln t1g gpl_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPLNB gpl_x t3a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPLPA pln t1g VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPLPB pln t3a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPLN PL pln VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPLP PL pln VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* PS = pst & !t3g (EQ held off through restore, dump and link); PW = pst & t3g (the string on,
* with the CR groups' EQ, until CLK falls); PWB = !PW
XGPSSNA psn pst gpss_x VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSSNB gpss_x t3c VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSSPA psn pst VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPSSPB psn t3c VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPSSN PS psn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIPSSP PS psn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPWNA PWB pst gpw_x VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPWNB gpw_x t3g VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPWPA PWB pst VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGPWPB PWB t3g VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPWN PW PWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIPWP PW PWB VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends wisp_phases
