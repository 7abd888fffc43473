# TDC control from static gates: a trial that has not landed

This note keeps a trial of the TDC's control, made for the issue on the TDC's static stop and cheap cycle, as its netlist lines. The trial was carried uncommitted in a working tree on top of commit 2ae01b1 and was never run in a .ci/run, so nothing here is part of the product: main still has the arbiter of 227 devices with its stop timer. The figures below are those of the trial's own notes, which are not kept (schematic, signoff sim runs and trial decks in that working tree, with no commit of their own). None of them was run again for this note.

## What the trial changes

- The arbiter (98 devices against 227) and a new stop ring, tdc_stop (104 devices), replace the stop timer, its dynamic stack and every node that floated between events. With the counter at 100 devices (78 on main) and the calibration mux at 50 (49), the TDC counts 729 devices: 98 + 104 + 100 + 50, two rings of 121 and fifteen samplers of 9.
- Start. Each input sets a reset-dominant latch. The slow ring's enable is the OR of the two latches and the fast ring's the AND, so the first edge starts the slow ring and the second the fast one. A NOR mutex on the two latches names the winner (sign).
- Stop. A catch drops runf, which stops the fast ring at once and the slow ring two gates later. The stop ring's seven NAND and NOR stages run with the slow ring's enables, each loaded to about three slow-ring positions, and return to their start pattern whenever the slow ring stops. Twelve stages (38 to 41 positions over the corners) flag the code as saturated and stop both rings. That count ends a conversion in time for the lap count to settle before REF falls at ss (the full count 1.67 ns after REF, the latest output 1.78 ns, in trial decks), and it cuts the range to about +77 and -101 ps at tt, +61 and -88 ps at ss and +91 and -107 ps at ff at the pins. So +100 ps reads flagged at every corner, and -100 ps at ss, against the specification's range.
- Reset. A pulse of two to five light gates after REF falls, and in ring-period mode for as long as REF is low.
- The tdc bench drove CKV high for one ckd2 period (333 ps), as the retime flop passes it, and registered sat at REF's fall in XSPICE devices to raise realign for the next period, as rasvel_ctrl does (xtrtol 7 against the XSPICE cut of trtol).

## Failures met on the way, with their fixes

| Seen | Cause | Fix |
|---|---|---|
| "timestep too small" at the reset pulse | its last gate drove 48 fins to reach past CKV's fall, a slow ramp inside one long step | five light gates; CKV's real pulse width in the bench |
| the slow ring started about 2 ns early when CKV lagged | CKV still high when the reset ended set its start latch again | reset-dominant latches |
| "timestep too small" at the first-edge window | two loaded gates fell slowly at the reset into the mutex | a NAND with the lagging start closes the window at once |
| "timestep too small" in the counter | its hold closed over about 130 ps through two 200 nm p-devices, and weak always-on latch feedback let a late ripple creep | two loaded inverters and a NAND for the hold; clocked feedback |
| ring-period step 2.718 ps at tt against 2.946 free-running | the slow enable turned off through a p-stack of 8 fins, the fast one through one device, so the windows differed by 21 ps | p-stack of 24 fins; both windows 1.983 ns at tt |
| about 1 LSB of built-in skew on a rising edge, not 3 to 4 | an n-device gate capacitor on CKV is off below its threshold | the skew on the first NAND gates of the mux's CKV side |
| the last two of sixteen codes at +100 ps read 0 and -1 unflagged | the bench held realign low after a flagged conversion | the bench's realign register above |

## Cost

With both rings stopped nothing moves but the reset, so the step can grow. The trial decks set chgtol to 3e-17 C (the kit's node charges are about 1e-16 C, so the default 1e-14 C checks no truncation error at all) and kept the pacer of eight 70 GHz sines from 40 ps before each input rise until both rings stop, with a 100 ps limit elsewhere. The tdc bench at tt then took 976,295 Newton iterations, 2,145 a reference cycle over about 455 cycles, and 4,516 s of CPU, against 1,763,937 and 3,875 on main in the .ci/run of commit 210bf1b. At 729 devices that is 1.56 million device-iterations a cycle, above the plan's 1.3 million. Against a 1 ps limit, the line figure of a +40 ps record of 64 codes moved by 0.05 LSB at tt and 1.17 LSB at ss at chgtol 3e-17 (trial decks of an earlier state of the cells). The trial's own notes, which are not kept, record trial records at every corner (36 records of four to six codes ran through at each with the step limit at 50 and 100 ps), but the whole tdc bench at tt alone, and no run of the loop bench with the trial netlists.

## Why it has not landed

Its range misses ±100 ps at every corner, the whole bench's cost was read at tt only, the accuracy of the step control was not checked at ss with the last cells, and no .ci/run has run it. The rings rebuilt to the conversion budget were to let the stop count cover ±100 ps.

## Netlist lines

tdc_stop, new:

```
.subckt tdc_stop vdd vss en_s enb_s srb scb caught clr clrb realign full sat

* STOP RING
* Seven NAND and NOR stages that start with the slow ring and are forced back to the start pattern
* whenever it stops, so each conversion counts positions from the same state. Each stage carries a
* gate load that makes it about three slow-ring positions long, with the ring's own device type so the
* count tracks the rings over the corners. The enable devices are wide, so the forced return is quick.
Npr0a r0 en_s vdd vdd pmos_slvt nfin=3 l=21n
Npr0b r0 r6 vdd vdd pmos_slvt nfin=1 l=46n
Nnr0a r0 r6 n0 vss nmos_slvt nfin=1 l=46n
Nnr0b n0 en_s vss vss nmos_slvt nfin=2 l=21n
Npr1a p1 enb_s vdd vdd pmos_slvt nfin=2 l=21n
Npr1b r1 r0 p1 vdd pmos_slvt nfin=1 l=46n
Nnr1a r1 enb_s vss vss nmos_slvt nfin=3 l=21n
Nnr1b r1 r0 vss vss nmos_slvt nfin=1 l=46n
Npr2a r2 en_s vdd vdd pmos_slvt nfin=3 l=21n
Npr2b r2 r1 vdd vdd pmos_slvt nfin=1 l=46n
Nnr2a r2 r1 n2 vss nmos_slvt nfin=1 l=46n
Nnr2b n2 en_s vss vss nmos_slvt nfin=2 l=21n
Npr3a p3 enb_s vdd vdd pmos_slvt nfin=2 l=21n
Npr3b r3 r2 p3 vdd pmos_slvt nfin=1 l=46n
Nnr3a r3 enb_s vss vss nmos_slvt nfin=3 l=21n
Nnr3b r3 r2 vss vss nmos_slvt nfin=1 l=46n
Npr4a r4 en_s vdd vdd pmos_slvt nfin=3 l=21n
Npr4b r4 r3 vdd vdd pmos_slvt nfin=1 l=46n
Nnr4a r4 r3 n4 vss nmos_slvt nfin=1 l=46n
Nnr4b n4 en_s vss vss nmos_slvt nfin=2 l=21n
Npr5a p5 enb_s vdd vdd pmos_slvt nfin=2 l=21n
Npr5b r5 r4 p5 vdd pmos_slvt nfin=1 l=46n
Nnr5a r5 enb_s vss vss nmos_slvt nfin=3 l=21n
Nnr5b r5 r4 vss vss nmos_slvt nfin=1 l=46n
Npr6a r6 en_s vdd vdd pmos_slvt nfin=3 l=21n
Npr6b r6 r5 vdd vdd pmos_slvt nfin=1 l=46n
Nnr6a r6 r5 n6 vss nmos_slvt nfin=1 l=46n
Nnr6b n6 en_s vss vss nmos_slvt nfin=2 l=21n
Nlr0 vss r0 vss vss nmos_slvt nfin=18 l=46n  $ stage loads, three positions a stage
Nmr0 vdd r0 vdd vdd pmos_slvt nfin=18 l=46n  $ the p-device keeps the load on the lower half of the swing
Nlr1 vss r1 vss vss nmos_slvt nfin=18 l=46n
Nmr1 vdd r1 vdd vdd pmos_slvt nfin=18 l=46n
Nlr2 vss r2 vss vss nmos_slvt nfin=26 l=46n
Nmr2 vdd r2 vdd vdd pmos_slvt nfin=26 l=46n
Nlr3 vss r3 vss vss nmos_slvt nfin=26 l=46n
Nmr3 vdd r3 vdd vdd pmos_slvt nfin=26 l=46n
Nlr4 vss r4 vss vss nmos_slvt nfin=26 l=46n
Nmr4 vdd r4 vdd vdd pmos_slvt nfin=26 l=46n
Nlr5 vss r5 vss vss nmos_slvt nfin=26 l=46n
Nmr5 vdd r5 vdd vdd pmos_slvt nfin=26 l=46n
Nlr6 vss r6 vss vss nmos_slvt nfin=26 l=46n
Nmr6 vdd r6 vdd vdd pmos_slvt nfin=26 l=46n

* HALF AND FULL COUNTS
* r1 first rises two stages after the start, past the largest lag inside the range and short of half a
* slow-ring period. r4 and r5 are both high only twelve stages after the start, about 39 positions, the
* count that still ends a conversion at ss in time for the lap count to settle before REF falls.
Nph1 h1 clr vdd vdd pmos_rvt nfin=2 l=21n
Nph2 half halfb h1 vdd pmos_rvt nfin=2 l=21n
Nnh1 half clr vss vss nmos_rvt nfin=1 l=21n
Nnh2 half halfb vss vss nmos_rvt nfin=1 l=21n
Nph3 h2 r1 vdd vdd pmos_rvt nfin=1 l=21n
Nph4 halfb half h2 vdd pmos_rvt nfin=1 l=21n
Nnh3 halfb r1 vss vss nmos_rvt nfin=2 l=21n  $ quick, since the latch's delay adds to the half count
Nnh4 halfb half vss vss nmos_rvt nfin=1 l=21n
Npf1 countb r4 vdd vdd pmos_rvt nfin=1 l=21n
Npf2 countb r5 vdd vdd pmos_rvt nfin=1 l=21n
Npf7 countb en_s vdd vdd pmos_rvt nfin=1 l=21n  $ no count while the ring returns to its start pattern
Nnf1 countb r4 f1 vss nmos_rvt nfin=1 l=21n
Nnf2 f1 r5 f4 vss nmos_rvt nfin=1 l=21n
Nnf7 f4 en_s vss vss nmos_rvt nfin=1 l=21n
Npf3 full countb vdd vdd pmos_rvt nfin=2 l=21n
Npf4 full fullb vdd vdd pmos_rvt nfin=2 l=21n
Nnf3 full countb f2 vss nmos_rvt nfin=2 l=21n
Nnf4 f2 fullb vss vss nmos_rvt nfin=2 l=21n
Npf5 fullb clrb vdd vdd pmos_rvt nfin=1 l=21n
Npf6 fullb full vdd vdd pmos_rvt nfin=1 l=21n
Nnf5 fullb clrb f3 vss nmos_rvt nfin=1 l=21n
Nnf6 f3 full vss vss nmos_rvt nfin=1 l=21n

* WRAP FLAG
* A lagging edge that arrives after the half count means the leading ring ran more than half a ring
* ahead, so its first edge catches at once. A mutex on the two latched events decides which came first.
Npw1 w1 srb vdd vdd pmos_rvt nfin=1 l=21n
Npw2 lagged scb w1 vdd pmos_rvt nfin=1 l=21n
Nnw1 lagged srb vss vss nmos_rvt nfin=1 l=21n
Nnw2 lagged scb vss vss nmos_rvt nfin=1 l=21n
Npw4 wrapb half vdd vdd pmos_rvt nfin=1 l=21n
Npw5 wrapb ontime vdd vdd pmos_rvt nfin=1 l=21n
Nnw4 wrapb half w2 vss nmos_rvt nfin=1 l=21n
Nnw5 w2 ontime vss vss nmos_rvt nfin=1 l=21n
Npw6 ontime lagged vdd vdd pmos_rvt nfin=1 l=21n
Npw7 ontime wrapb vdd vdd pmos_rvt nfin=1 l=21n
Nnw6 ontime lagged w3 vss nmos_rvt nfin=1 l=21n
Nnw7 w3 wrapb vss vss nmos_rvt nfin=1 l=21n

* FIRST-EDGE FLAG
* A catch soon after the fast ring's start means the fast ring was ahead. Two loaded gates after the
* lagging start open the window, which must outlast a catch on the first fast edge through the samplers
* and fall short of the held lead's worth of fast positions. The NAND closes it at once at the reset, so
* the loaded gates recover while nothing reads them. A second mutex decides against the catch.
Npe1 e1 lagged vdd vdd pmos_slvt nfin=1 l=46n
Nne1 e1 lagged vss vss nmos_slvt nfin=1 l=46n
Npe2 open e1 vdd vdd pmos_slvt nfin=1 l=46n
Nne2 open e1 vss vss nmos_slvt nfin=1 l=46n
Nle1 vss e1 vss vss nmos_slvt nfin=16 l=46n  $ window loads of the stop ring's kind
Nme2 vdd open vdd vdd pmos_slvt nfin=16 l=46n
Npe7 windowb lagged vdd vdd pmos_rvt nfin=1 l=21n
Npe8 windowb open vdd vdd pmos_rvt nfin=1 l=21n
Nne7 windowb lagged e4 vss nmos_rvt nfin=1 l=21n
Nne8 e4 open vss vss nmos_rvt nfin=1 l=21n
Npe9 window windowb vdd vdd pmos_rvt nfin=1 l=21n
Nne9 window windowb vss vss nmos_rvt nfin=1 l=21n
Npe3 firstb caught vdd vdd pmos_rvt nfin=1 l=21n
Npe4 firstb late vdd vdd pmos_rvt nfin=1 l=21n
Nne3 firstb caught e2 vss nmos_rvt nfin=1 l=21n
Nne4 e2 late vss vss nmos_rvt nfin=1 l=21n
Npe5 late window vdd vdd pmos_rvt nfin=1 l=21n
Npe6 late firstb vdd vdd pmos_rvt nfin=1 l=21n
Nne5 late window e3 vss nmos_rvt nfin=1 l=21n
Nne6 e3 firstb vss vss nmos_rvt nfin=1 l=21n

* SATURATION FLAG
* Wrap, full count, or a first-edge catch outside the conversion that follows a realignment, which
* starts from level rings and is dropped anyway.
Nps1 sat wrapb vdd vdd pmos_rvt nfin=1 l=21n
Nps2 sat fullb vdd vdd pmos_rvt nfin=1 l=21n
Nps3 s1 firstb vdd vdd pmos_rvt nfin=1 l=21n
Nps4 sat realign s1 vdd pmos_rvt nfin=1 l=21n
Nns1 sat wrapb s2 vss nmos_rvt nfin=1 l=21n
Nns2 s2 fullb s3 vss nmos_rvt nfin=1 l=21n
Nns3 s3 firstb vss vss nmos_rvt nfin=1 l=21n
Nns4 s3 realign vss vss nmos_rvt nfin=1 l=21n

* WIRE LOADS
Cr0 r0 vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cr4 r4 vss {cwire}
Cr5 r5 vss {cwire}
Cr6 r6 vss {cwire}
Cn0 n0 vss {cwire}
Cp1 p1 vss {cwire}
Cn2 n2 vss {cwire}
Cp3 p3 vss {cwire}
Cn4 n4 vss {cwire}
Cp5 p5 vss {cwire}
Cn6 n6 vss {cwire}
Ch1 h1 vss {cwire}
Ch2 h2 vss {cwire}
Chalf half vss {cwire}
Chalfb halfb vss {cwire}
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cf4 f4 vss {cwire}
Ccountb countb vss {cwire}
Cfullb fullb vss {cwire}
Clagged lagged vss {cwire}
Cw1 w1 vss {cwire}
Cw2 w2 vss {cwire}
Cw3 w3 vss {cwire}
Cwrapb wrapb vss {cwire}
Contime ontime vss {cwire}
Ce1 e1 vss {cwire}
Ce4 e4 vss {cwire}
Copen open vss {cwire}
Cwindowb windowb vss {cwire}
Cwindow window vss {cwire}
Ce2 e2 vss {cwire}
Ce3 e3 vss {cwire}
Cfirstb firstb vss {cwire}
Clate late vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
.ends tdc_stop
```

tdc_arbiter, the whole of the trial's subcircuit:

```
.subckt tdc_arbiter vdd vss ref ckv caught perb frc fastb realign full
+ en_s enb_s en_f enb_f scl sclb srb scb sign clr clrb rl rlb

* START LATCHES
* Set by the first rise of their input and cleared by the reset pulse, which wins over the input. The
* pulse lasts until CKV has fallen, and in ring-period mode while REF is low, so there a latch follows
* REF. A small gate holds the state and a wide inverter drives both enable gates.
Nps1 srb clrb vdd vdd pmos_rvt nfin=2 l=21n
Nps2 sa ref vdd vdd pmos_rvt nfin=2 l=21n
Nps3 srb sr sa vdd pmos_rvt nfin=2 l=21n
Nns1 srb ref sn vss nmos_rvt nfin=3 l=21n
Nns2 srb sr sn vss nmos_rvt nfin=1 l=21n
Nns3 sn clrb vss vss nmos_rvt nfin=3 l=21n
Npsi sr srb vdd vdd pmos_rvt nfin=6 l=21n
Nnsi sr srb vss vss nmos_rvt nfin=6 l=21n
Npc1 scb clrb vdd vdd pmos_rvt nfin=2 l=21n
Npc2 ca ckv vdd vdd pmos_rvt nfin=2 l=21n
Npc3 scb sc ca vdd pmos_rvt nfin=2 l=21n
Nnc1 scb ckv cn vss nmos_rvt nfin=3 l=21n
Nnc2 scb sc cn vss nmos_rvt nfin=1 l=21n
Nnc3 cn clrb vss vss nmos_rvt nfin=3 l=21n
Npci sc scb vdd vdd pmos_rvt nfin=6 l=21n
Nnci sc scb vss vss nmos_rvt nfin=6 l=21n

* MUTEX AND SIGN
* The rings no longer follow the mutex, since the first start runs the slow ring and the second the
* fast one, so the mutex only names the winner. Lead mode holds the CKV side off.
Npm1 m1 srb vdd vdd pmos_rvt nfin=2 l=21n
Npm2 rw cw m1 vdd pmos_rvt nfin=2 l=21n
Nnm1 rw srb vss vss nmos_rvt nfin=1 l=21n
Nnm2 rw cw vss vss nmos_rvt nfin=1 l=21n
Npm3 m2 scb vdd vdd pmos_rvt nfin=3 l=21n
Npm4 m3 rw m2 vdd pmos_rvt nfin=3 l=21n
Npm5 cw frc m3 vdd pmos_rvt nfin=3 l=21n
Nnm3 cw scb vss vss nmos_rvt nfin=1 l=21n
Nnm4 cw rw vss vss nmos_rvt nfin=1 l=21n
Nnm5 cw frc vss vss nmos_rvt nfin=1 l=21n
Npsg sign cw vdd vdd pmos_rvt nfin=1 l=21n
Nnsg sign cw vss vss nmos_rvt nfin=1 l=21n

* RING ENABLES
* The slow ring starts on whichever input rises first and the fast ring on the second. The fast gate's
* pull-down has two stacks of opposite order, so its delay does not depend on which input came last.
* Each drives fifteen ring headers, and through the inverter fifteen footers.
Nph1 enb_f sr vdd vdd pmos_rvt nfin=8 l=21n
Nph2 enb_f sc vdd vdd pmos_rvt nfin=8 l=21n
Nph3 enb_f runf vdd vdd pmos_rvt nfin=8 l=21n
Nnh1 enb_f sr h1 vss nmos_rvt nfin=3 l=21n  $ weaker than the slow gate, so the second start always comes after the first
Nnh2 h1 sc h3 vss nmos_rvt nfin=3 l=21n
Nnh3 enb_f sc h2 vss nmos_rvt nfin=3 l=21n
Nnh4 h2 sr h3 vss nmos_rvt nfin=3 l=21n
Nnh5 h3 runf vss vss nmos_rvt nfin=8 l=21n
Nph6 en_f enb_f vdd vdd pmos_rvt nfin=16 l=21n
Nnh6 en_f enb_f vss vss nmos_rvt nfin=16 l=21n
Npg1 g1 sr vdd vdd pmos_rvt nfin=24 l=21n  $ wide, so both enables fall alike at the end of a ring-period window
Npg2 enb_s sc g1 vdd pmos_rvt nfin=24 l=21n
Npg3 enb_s runs vdd vdd pmos_rvt nfin=8 l=21n
Npg4 enb_s fastb vdd vdd pmos_rvt nfin=8 l=21n
Nng1 enb_s sr g2 vss nmos_rvt nfin=16 l=21n
Nng2 enb_s sc g2 vss nmos_rvt nfin=16 l=21n
Nng3 g2 runs g3 vss nmos_rvt nfin=6 l=21n  $ narrow, so the stack sets the current and a second start barely speeds the first
Nng4 g3 fastb vss vss nmos_rvt nfin=6 l=21n
Npg6 en_s enb_s vdd vdd pmos_rvt nfin=16 l=21n
Nng6 en_s enb_s vss vss nmos_rvt nfin=16 l=21n

* STOPS
* A catch or the stop ring's count drops runf at once and runs two gates later, so the fast ring stops
* first and the slow ring ends a few steps ahead. That lead is the same after every conversion and the
* decode subtracts it. Ring-period mode runs the whole REF high window, so neither stops it there.
Npk1 runf perb vdd vdd pmos_rvt nfin=2 l=21n
Npk2 k1 caught vdd vdd pmos_rvt nfin=4 l=21n
Npk3 runf full k1 vdd pmos_rvt nfin=4 l=21n
Nnk1 runf caught k2 vss nmos_rvt nfin=4 l=21n
Nnk2 runf full k2 vss nmos_rvt nfin=4 l=21n
Nnk3 k2 perb vss vss nmos_rvt nfin=4 l=21n
Npk4 runm runf vdd vdd pmos_rvt nfin=1 l=21n
Nnk4 runm runf vss vss nmos_rvt nfin=1 l=21n
Npk5 runs runm vdd vdd pmos_rvt nfin=2 l=21n
Nnk5 runs runm vss vss nmos_rvt nfin=2 l=21n

* CATCH LINE
* The samplers pull it up, and a weak inverter loop holds it until the reset pulse.
Nlc caught clr vss vss nmos_rvt nfin=3 l=21n  $ clears the line and its fifteen drains within the pulse
Npl catchb caught vdd vdd pmos_rvt nfin=1 l=21n
Nnl catchb caught vss vss nmos_rvt nfin=1 l=21n
Nkl1 caught catchb vdd vdd pmos_rvt nfin=1 l=84n  $ weak, so one sampler and the clear both win against it
Nkl2 caught catchb vss vss nmos_rvt nfin=1 l=200n

* SAMPLER CLEAR
* The samplers are held in clear whenever the fast ring is stopped.
Npc5 scl en_f vdd vdd pmos_rvt nfin=2 l=21n
Nnc5 scl en_f vss vss nmos_rvt nfin=2 l=21n
Npc6 sclb scl vdd vdd pmos_rvt nfin=3 l=21n
Nnc6 sclb scl vss vss nmos_rvt nfin=3 l=21n

* ENABLE LOADS
* The stop ring hangs on the slow ring's enables, and these gates give the fast ring's the same load.
Nde1 vss en_f vss vss nmos_rvt nfin=2 l=21n  $ the stop ring's NAND gates on en_s, less the clear driver
Nde2 vss enb_f vss vss nmos_rvt nfin=6 l=21n  $ the stop ring's NOR gates on enb_s

* RESET PULSE
* From two to five gates after REF falls, after the logic has taken the code. CKV, high for one ckd2
* period, has fallen by then at any error inside the range. In ring-period mode it lasts while REF is low.
Npx1 x1 ref vdd vdd pmos_rvt nfin=1 l=46n
Nnx1 x1 ref vss vss nmos_rvt nfin=1 l=46n
Npx2 x2 x1 vdd vdd pmos_rvt nfin=1 l=46n
Nnx2 x2 x1 vss vss nmos_rvt nfin=1 l=46n
Npx3 x3 x2 vdd vdd pmos_rvt nfin=1 l=46n
Nnx3 x3 x2 vss vss nmos_rvt nfin=1 l=46n
Npx4 x4 x3 vdd vdd pmos_rvt nfin=1 l=46n
Nnx4 x4 x3 vss vss nmos_rvt nfin=1 l=46n
Npx5 x5 x4 vdd vdd pmos_rvt nfin=1 l=46n
Nnx5 x5 x4 vss vss nmos_rvt nfin=1 l=46n
Nlx2 vss x2 vss vss nmos_rvt nfin=4 l=46n  $ light gate loads, so the chain's delay comes without slow edges
Nlx3 vdd x3 vdd vdd pmos_rvt nfin=4 l=46n
Nlx4 vss x4 vss vss nmos_rvt nfin=4 l=46n
Nlx5 vdd x5 vdd vdd pmos_rvt nfin=4 l=46n
Nclx vss ckv vss vss nmos_rvt nfin=2 l=46n  $ the same gate as x1, so both inputs carry one load
Npr1 r1 x2 vdd vdd pmos_rvt nfin=4 l=21n
Npr2 clr x5 r1 vdd pmos_rvt nfin=4 l=21n
Npr3 clr perb r1 vdd pmos_rvt nfin=4 l=21n
Nnr1 clr x2 vss vss nmos_rvt nfin=2 l=21n
Nnr2 clr x5 r2 vss nmos_rvt nfin=2 l=21n
Nnr3 r2 perb vss vss nmos_rvt nfin=2 l=21n
Npr5 clrb clr vdd vdd pmos_rvt nfin=4 l=21n
Nnr5 clrb clr vss vss nmos_rvt nfin=4 l=21n

* REALIGN PULSE
Npa1 rlb clr vdd vdd pmos_rvt nfin=2 l=21n
Npa2 rlb realign vdd vdd pmos_rvt nfin=2 l=21n
Nna1 rlb clr a1 vss nmos_rvt nfin=2 l=21n
Nna2 a1 realign vss vss nmos_rvt nfin=2 l=21n
Npa3 rl rlb vdd vdd pmos_rvt nfin=2 l=21n
Nna3 rl rlb vss vss nmos_rvt nfin=2 l=21n

* WIRE LOADS
Csa sa vss {cwire}
Csn sn vss {cwire}
Csr sr vss {cwire}
Cca ca vss {cwire}
Ccn cn vss {cwire}
Csc sc vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Crw rw vss {cwire}
Ccw cw vss {cwire}
Ch1 h1 vss {cwire}
Ch2 h2 vss {cwire}
Ch3 h3 vss {cwire}
Cg1 g1 vss {cwire}
Cg2 g2 vss {cwire}
Cg3 g3 vss {cwire}
Crunf runf vss {cwire}
Ck1 k1 vss {cwire}
Ck2 k2 vss {cwire}
Crunm runm vss {cwire}
Cruns runs vss {cwire}
Ccatchb catchb vss {cwire}
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cx3 x3 vss {cwire}
Cx4 x4 vss {cwire}
Cx5 x5 vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Ca1 a1 vss {cwire}
.ends tdc_arbiter
```

tdc, tdc_calmux and tdc_counter, as a diff against main (commit aa4b7cd, whose netlists are those of commit 2ae01b1):

```
diff --git a/spice/tdc.sp b/spice/tdc.sp
index 4f1549e..1f41f40 100644
--- a/spice/tdc.sp
+++ b/spice/tdc.sp
@@ -3,9 +3,11 @@
 + phf0 phf1 phf2 phf3 phf4 phf5 phf6 phf7 phf8 phf9 phf10 phf11 phf12 phf13 phf14 
 + count0 count1 count2 sign sat
 
-* INPUT MUX AND ARBITER
-Xmux vdd vss ref ckv cal0 cal1 cal2 ref_i ckv_i per perb frc cks skc skr tdc_calmux
-Xarb vdd vss ref_i ckv_i caught per perb frc cks skc skr realign en_s enb_s en_f enb_f scl sclb sign sat rl rlb tdc_arbiter
+* INPUT MUX, ARBITER AND STOP RING
+Xmux vdd vss ref ckv cal0 cal1 cal2 ref_i ckv_i perb frc fastb cks tdc_calmux
+Xarb vdd vss ref_i ckv_i caught perb frc fastb realign full en_s enb_s en_f enb_f scl sclb srb scb
++ sign clr clrb rl rlb tdc_arbiter
+Xstop vdd vss en_s enb_s srb scb caught clr clrb realign full sat tdc_stop
 
 * RINGS
 * The slow ring carries every trim load, so the fast ring is the faster one at any trim word.
@@ -40,18 +42,20 @@ Xcount vdd vss ps0 phf0 cks vss en_s en_f rlb count0 count1 count2 q0 tdc_counte
 Cps0 ps0 vss {cwire}
 Cref_i ref_i vss {cwire}
 Cckv_i ckv_i vss {cwire}
-Cper per vss {cwire}
 Cperb perb vss {cwire}
 Cfrc frc vss {cwire}
 Ccks cks vss {cwire}
-Cskc skc vss {cwire}
-Cskr skr vss {cwire}
 Cen_s en_s vss {cwire}
 Cenb_s enb_s vss {cwire}
 Cen_f en_f vss {cwire}
 Cenb_f enb_f vss {cwire}
 Cscl scl vss {cwire}
 Csclb sclb vss {cwire}
+Csrb srb vss {cwire}
+Cscb scb vss {cwire}
+Cclr clr vss {cwire}
+Cclrb clrb vss {cwire}
+Cfull full vss {cwire}
 Crl rl vss {cwire}
 Crlb rlb vss {cwire}
 .ends tdc
diff --git a/spice/tdc_calmux.sp b/spice/tdc_calmux.sp
index 327b17b..e6a96fd 100644
--- a/spice/tdc_calmux.sp
+++ b/spice/tdc_calmux.sp
@@ -1,4 +1,4 @@
-.subckt tdc_calmux vdd vss ref ckv cal0 cal1 cal2 ref_o ckv_o per perb frc cks skc skr
+.subckt tdc_calmux vdd vss ref ckv cal0 cal1 cal2 ref_o ckv_o perb frc fastb cks
 
 * MODE DECODE
 * cal0 puts REF on the CKV side, cal1 removes the built-in skew and forces REF-first routing (lead
@@ -15,8 +15,6 @@ Npd5 cks fastb vdd vdd pmos_rvt nfin=1 l=21n
 Nnd5 cks fastb vss vss nmos_rvt nfin=1 l=21n
 Npd6 perb cal2 vdd vdd pmos_rvt nfin=1 l=21n
 Nnd6 perb cal2 vss vss nmos_rvt nfin=1 l=21n
-Npd7 per perb vdd vdd pmos_rvt nfin=1 l=21n
-Nnd7 per perb vss vss nmos_rvt nfin=1 l=21n
 Npd8 cal1b cal1 vdd vdd pmos_rvt nfin=1 l=21n
 Nnd8 cal1b cal1 vss vss nmos_rvt nfin=1 l=21n
 Npd9 frc cal1b vdd vdd pmos_rvt nfin=1 l=21n
@@ -25,8 +23,8 @@ Nnd9 frc cal1b d2 vss nmos_rvt nfin=1 l=21n
 Nnd10 d2 fastb vss vss nmos_rvt nfin=1 l=21n
 
 * SKEW SWITCH
-* The channels of the two skew capacitors take a burst of charge at every edge, so they hang on strong
-* pull-downs of the same size. The CKV side is always on; the REF side only in lead mode.
+* The channels of the skew capacitors take a burst of charge at every edge, so they hang on strong
+* pull-downs. The CKV side is always on; the REF side only in lead mode.
 Nnd11 skc vdd vss vss nmos_rvt nfin=8 l=21n
 Npd12 skr cal1 vdd vdd pmos_rvt nfin=2 l=21n
 Nnd12 skr cal1 vss vss nmos_rvt nfin=8 l=21n
@@ -38,6 +36,7 @@ Nnk9 vss ckv vss vss nmos_rvt nfin=2 l=21n
 
 * CKV SIDE, NAND-NAND MUX
 * CKV in normal mode, REF in zero-input, lead and fast ring-period modes, nothing in slow ring-period mode.
+* In fast ring-period mode the arbiter holds the slow ring off, so REF on both sides runs the fast ring.
 Npk1 k1 ckv vdd vdd pmos_rvt nfin=2 l=21n
 Npk2 k1 csel vdd vdd pmos_rvt nfin=2 l=21n
 Nnk1 k1 ckv k3 vss nmos_rvt nfin=2 l=21n
@@ -46,6 +45,11 @@ Npk3 k2 ref vdd vdd pmos_rvt nfin=2 l=21n
 Npk4 k2 cal0 vdd vdd pmos_rvt nfin=2 l=21n
 Nnk3 k2 ref k4 vss nmos_rvt nfin=2 l=21n
 Nnk4 k4 cal0 vss vss nmos_rvt nfin=2 l=21n
+* The extra load on the CKV side's first gates sets the built-in skew, so REF wins in lock. Both of them
+* carry it, so CKV in normal mode and REF in zero-input mode see the same skew. The output gate gives the
+* arbiter a sharp edge either way.
+Nsk1 skc k1 skc skc nmos_rvt nfin=36 l=21n  $ gate load, about 10 ps
+Nsk2 skc k2 skc skc nmos_rvt nfin=36 l=21n
 Npk5 ckv_o k1 vdd vdd pmos_rvt nfin=2 l=21n
 Npk6 ckv_o k2 vdd vdd pmos_rvt nfin=2 l=21n
 * The pull-down is split into two stacks of opposite order so that CKV in normal mode and REF in
@@ -56,11 +60,12 @@ Nnk7 ckv_o k2 k6 vss nmos_rvt nfin=1 l=21n
 Nnk8 k6 k1 vss vss nmos_rvt nfin=1 l=21n
 
 * REF SIDE, SAME GATES
-* In zero-input and lead modes both outputs follow REF through a NAND pair whose other inputs are high.
+* REF passes in every mode through a NAND pair whose other inputs are high.
 Npj1 j1 ref vdd vdd pmos_rvt nfin=2 l=21n
-Npj2 j1 fastb vdd vdd pmos_rvt nfin=2 l=21n
+Npj2 j1 vdd vdd vdd pmos_rvt nfin=2 l=21n
 Nnj1 j1 ref j3 vss nmos_rvt nfin=2 l=21n
-Nnj2 j3 fastb vss vss nmos_rvt nfin=2 l=21n
+Nnj2 j3 vdd vss vss nmos_rvt nfin=2 l=21n
+Nskr skr j1 skr skr nmos_rvt nfin=36 l=21n  $ the same capacitor, on only in lead mode, which then has no skew
 Npj5 ref_o j1 vdd vdd pmos_rvt nfin=2 l=21n
 Npj6 ref_o vdd vdd vdd pmos_rvt nfin=2 l=21n
 Nnj5 ref_o j1 j5 vss nmos_rvt nfin=1 l=21n
@@ -76,6 +81,8 @@ Ccal1b cal1b vss {cwire}
 Cd1 d1 vss {cwire}
 Cd2 d2 vss {cwire}
 Ck1 k1 vss {cwire}
+Cskc skc vss {cwire}
+Cskr skr vss {cwire}
 Ck2 k2 vss {cwire}
 Ck3 k3 vss {cwire}
 Ck4 k4 vss {cwire}
diff --git a/spice/tdc_counter.sp b/spice/tdc_counter.sp
index abaf595..be81077 100644
--- a/spice/tdc_counter.sp
+++ b/spice/tdc_counter.sp
@@ -17,14 +17,25 @@ Nnx yh holdb vss vss nmos_rvt nfin=2 l=21n
 
 * HOLD
 * A stopped ring can hold node 0 partway up while leakage moves it, so once both rings are stopped the
-* clock paths are cut and ckm is latched. The slow pull-up lets ckm settle on node 0 as it stopped first,
-* because a latch closed at the stop itself reads node 0 late.
-Nph1 hm en_s vdd vdd pmos_rvt nfin=1 l=200n  $ long, sets the hold delay
-Nph2 hold en_f hm vdd pmos_rvt nfin=1 l=200n
-Nnh1 hold en_s vss vss nmos_rvt nfin=1 l=21n  $ either enable releases the hold at once
-Nnh2 hold en_f vss vss nmos_rvt nfin=1 l=21n
-Nph3 holdb hold vdd vdd pmos_rvt nfin=1 l=21n
-Nnh3 holdb hold vss vss nmos_rvt nfin=1 l=21n
+* clock paths are cut and ckm is latched. The hold comes two loaded gates after the second stop, so ckm
+* first settles on node 0 as it stopped, since a latch closed at the stop itself reads node 0 late. It
+* closes and opens on sharp edges, and either enable releases it at once through the NAND.
+Nph1 hm en_s vdd vdd pmos_rvt nfin=1 l=21n
+Nph2 idle en_f hm vdd pmos_rvt nfin=1 l=21n
+Nnh1 idle en_s vss vss nmos_rvt nfin=1 l=21n
+Nnh2 idle en_f vss vss nmos_rvt nfin=1 l=21n
+Npd1 d1 idle vdd vdd pmos_rvt nfin=1 l=46n
+Nnd1 d1 idle vss vss nmos_rvt nfin=1 l=46n
+Npd2 d2 d1 vdd vdd pmos_rvt nfin=1 l=46n
+Nnd2 d2 d1 vss vss nmos_rvt nfin=1 l=46n
+Nld1 vss d1 vss vss nmos_rvt nfin=8 l=46n  $ gate loads set the hold delay
+Nld2 vdd d2 vdd vdd pmos_rvt nfin=8 l=46n
+Nph3 holdb idle vdd vdd pmos_rvt nfin=1 l=21n
+Nph4 holdb d2 vdd vdd pmos_rvt nfin=1 l=21n
+Nnh3 holdb idle h1 vss nmos_rvt nfin=2 l=21n
+Nnh4 h1 d2 vss vss nmos_rvt nfin=2 l=21n
+Nph5 hold holdb vdd vdd pmos_rvt nfin=1 l=21n
+Nnh5 hold holdb vss vss nmos_rvt nfin=1 l=21n
 
 * CLOCK LATCH
 Npc cka ckm vdd vdd pmos_rvt nfin=1 l=21n
@@ -42,21 +53,26 @@ Npq ckq ckb vdd vdd pmos_rvt nfin=2 l=21n  $ also the ring phase the logic reads
 Nnq ckq ckb vss vss nmos_rvt nfin=2 l=21n
 
 * STATIC TOGGLES
-* Master and slave keep their state with weak feedback, since dynamic nodes leak away within a hold.
+* Master and slave keep their state with clocked feedback, since dynamic nodes leak away within a hold.
+* The feedback is off while its latch is open, so a write never fights it.
 * The buffered bit feeds back as data, and each next bit is clocked by the complement of the one before.
 * bit 0
 Nnm0 m0 ckb count0 vss nmos_rvt nfin=2 l=21n
 Npm0 m0 ckq count0 vdd pmos_rvt nfin=2 l=21n
 Npi0 mb0 m0 vdd vdd pmos_rvt nfin=1 l=21n
 Nni0 mb0 m0 vss vss nmos_rvt nfin=1 l=21n
-Npw0 m0 mb0 vdd vdd pmos_rvt nfin=1 l=84n
-Nnw0 m0 mb0 vss vss nmos_rvt nfin=1 l=84n
+Npw0 wp0 mb0 vdd vdd pmos_rvt nfin=1 l=21n
+Npx0 m0 ckb wp0 vdd pmos_rvt nfin=1 l=21n
+Nnx0 m0 ckq wn0 vss nmos_rvt nfin=1 l=21n
+Nnw0 wn0 mb0 vss vss nmos_rvt nfin=1 l=21n
 Nsl0 s0 ckq mb0 vss nmos_rvt nfin=2 l=21n
 Npsl0 s0 ckb mb0 vdd pmos_rvt nfin=2 l=21n
 Npo0 sb0 s0 vdd vdd pmos_rvt nfin=1 l=21n
 Nno0 sb0 s0 vss vss nmos_rvt nfin=1 l=21n
-Npv0 s0 sb0 vdd vdd pmos_rvt nfin=1 l=84n
-Nnv0 s0 sb0 vss vss nmos_rvt nfin=1 l=84n
+Npv0 vp0 sb0 vdd vdd pmos_rvt nfin=1 l=21n
+Npy0 s0 ckq vp0 vdd pmos_rvt nfin=1 l=21n
+Nny0 s0 ckb vn0 vss nmos_rvt nfin=1 l=21n
+Nnv0 vn0 sb0 vss vss nmos_rvt nfin=1 l=21n
 
 * bit 1
 Npk1 ckb1 sb0 vdd vdd pmos_rvt nfin=1 l=21n
@@ -65,14 +81,18 @@ Nnm1 m1 ckb1 count1 vss nmos_rvt nfin=2 l=21n
 Npm1 m1 sb0 count1 vdd pmos_rvt nfin=2 l=21n
 Npi1 mb1 m1 vdd vdd pmos_rvt nfin=1 l=21n
 Nni1 mb1 m1 vss vss nmos_rvt nfin=1 l=21n
-Npw1 m1 mb1 vdd vdd pmos_rvt nfin=1 l=84n
-Nnw1 m1 mb1 vss vss nmos_rvt nfin=1 l=84n
+Npw1 wp1 mb1 vdd vdd pmos_rvt nfin=1 l=21n
+Npx1 m1 ckb1 wp1 vdd pmos_rvt nfin=1 l=21n
+Nnx1 m1 sb0 wn1 vss nmos_rvt nfin=1 l=21n
+Nnw1 wn1 mb1 vss vss nmos_rvt nfin=1 l=21n
 Nsl1 s1 sb0 mb1 vss nmos_rvt nfin=2 l=21n
 Npsl1 s1 ckb1 mb1 vdd pmos_rvt nfin=2 l=21n
 Npo1 sb1 s1 vdd vdd pmos_rvt nfin=1 l=21n
 Nno1 sb1 s1 vss vss nmos_rvt nfin=1 l=21n
-Npv1 s1 sb1 vdd vdd pmos_rvt nfin=1 l=84n
-Nnv1 s1 sb1 vss vss nmos_rvt nfin=1 l=84n
+Npv1 vp1 sb1 vdd vdd pmos_rvt nfin=1 l=21n
+Npy1 s1 sb0 vp1 vdd pmos_rvt nfin=1 l=21n
+Nny1 s1 ckb1 vn1 vss nmos_rvt nfin=1 l=21n
+Nnv1 vn1 sb1 vss vss nmos_rvt nfin=1 l=21n
 
 * bit 2
 Npk2 ckb2 sb1 vdd vdd pmos_rvt nfin=1 l=21n
@@ -81,14 +101,18 @@ Nnm2 m2 ckb2 count2 vss nmos_rvt nfin=2 l=21n
 Npm2 m2 sb1 count2 vdd pmos_rvt nfin=2 l=21n
 Npi2 mb2 m2 vdd vdd pmos_rvt nfin=1 l=21n
 Nni2 mb2 m2 vss vss nmos_rvt nfin=1 l=21n
-Npw2 m2 mb2 vdd vdd pmos_rvt nfin=1 l=84n
-Nnw2 m2 mb2 vss vss nmos_rvt nfin=1 l=84n
+Npw2 wp2 mb2 vdd vdd pmos_rvt nfin=1 l=21n
+Npx2 m2 ckb2 wp2 vdd pmos_rvt nfin=1 l=21n
+Nnx2 m2 sb1 wn2 vss nmos_rvt nfin=1 l=21n
+Nnw2 wn2 mb2 vss vss nmos_rvt nfin=1 l=21n
 Nsl2 s2 sb1 mb2 vss nmos_rvt nfin=2 l=21n
 Npsl2 s2 ckb2 mb2 vdd pmos_rvt nfin=2 l=21n
 Npo2 sb2 s2 vdd vdd pmos_rvt nfin=1 l=21n
 Nno2 sb2 s2 vss vss nmos_rvt nfin=1 l=21n
-Npv2 s2 sb2 vdd vdd pmos_rvt nfin=1 l=84n
-Nnv2 s2 sb2 vss vss nmos_rvt nfin=1 l=84n
+Npv2 vp2 sb2 vdd vdd pmos_rvt nfin=1 l=21n
+Npy2 s2 sb1 vp2 vdd pmos_rvt nfin=1 l=21n
+Nny2 s2 ckb2 vn2 vss nmos_rvt nfin=1 l=21n
+Nnv2 vn2 sb2 vss vss nmos_rvt nfin=1 l=21n
 
 * CLEAR
 * Used only with the ring clock held low, when the slave is closed and the master follows s.
@@ -114,6 +138,10 @@ Cckm ckm vss {cwire}
 Cxh xh vss {cwire}
 Cyh yh vss {cwire}
 Chm hm vss {cwire}
+Cidle idle vss {cwire}
+Cd1 d1 vss {cwire}
+Cd2 d2 vss {cwire}
+Ch1 h1 vss {cwire}
 Chold hold vss {cwire}
 Choldb holdb vss {cwire}
 Ckp kp vss {cwire}
@@ -135,6 +163,18 @@ Cm2 m2 vss {cwire}
 Cmb2 mb2 vss {cwire}
 Cs2 s2 vss {cwire}
 Csb2 sb2 vss {cwire}
+Cwp0 wp0 vss {cwire}
+Cwn0 wn0 vss {cwire}
+Cvp0 vp0 vss {cwire}
+Cvn0 vn0 vss {cwire}
+Cwp1 wp1 vss {cwire}
+Cwn1 wn1 vss {cwire}
+Cvp1 vp1 vss {cwire}
+Cvn1 vn1 vss {cwire}
+Cwp2 wp2 vss {cwire}
+Cwn2 wn2 vss {cwire}
+Cvp2 vp2 vss {cwire}
+Cvn2 vn2 vss {cwire}
 Ccount0 count0 vss {cwire}
 Ccount1 count1 vss {cwire}
 Ccount2 count2 vss {cwire}
```
