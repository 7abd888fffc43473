.subckt dcc vdd vss in en out

* CLOCK GATE
* Drives the NOR and the latch pass gate
Npck inb in vdd vdd pmos_rvt nfin=10
Nnck inb in vss vss nmos_rvt nfin=10
* Latch open while in is low, so the enable only changes between pulses
Nppass en in held vdd pmos_rvt nfin=2
Nnpass en inb held vss nmos_rvt nfin=2
* Drives the NOR and the hold switches
Npheld heldb held vdd vdd pmos_rvt nfin=6
Nnheld heldb held vss vss nmos_rvt nfin=6
* Weak keeper, long and single-fin, so the pass gate and the enable driver overpower it
Npkeep held heldb vdd vdd pmos_rvt nfin=1 l=42n
Nnkeep held heldb vss vss nmos_rvt nfin=1 l=42n
Cw_inb inb vss {cwire}
Cw_held held vss {cwire}
Cw_heldb heldb vss {cwire}

* PRE-DRIVER
* NOR of inb and heldb is in AND the latched enable
* Two in series, so twice the nmos
Npnor1 nor1 heldb vdd vdd pmos_rvt nfin=32
Npnor2 pass inb nor1 vdd pmos_rvt nfin=32
Nnnor1 pass inb vss vss nmos_rvt nfin=16
Nnnor2 pass heldb vss vss nmos_rvt nfin=16
* Fanout of about 8 into the output switches
Npdrive drive pass vdd vdd pmos_rvt nfin=96
Nndrive drive pass vss vss nmos_rvt nfin=96
Cw_nor1 nor1 vss {cwire}
Cw_pass pass vss {cwire}
Cw_drive drive vss {cwire}

* STARVED OUTPUT STAGE
* One control sets both legs, so a rise in vctl slows the rising edge and speeds the falling one.
* An slvt head and an rvt foot balance near 0.38 V at ss, where the integrator's gain is highest.
* The starving devices are wider than the switches, so they and not the switches set the current.
Nphead head vctl vdd vdd pmos_slvt nfin=600
Npswitch out drive head vdd pmos_rvt nfin=400
Nnswitch out drive foot vss nmos_rvt nfin=400
Nnfoot foot vctl vss vss nmos_rvt nfin=700
Cw_head head vss {cwire}
Cw_foot foot vss {cwire}
Cw_out out vss {cwire}

* COMPLEMENT
* A NOR with the gate's disable, so both averages sit low while the clock is gated. Their jumps at
* the next enable are then alike and cancel in the integrator.
Npcomp1 comp_stack heldb vdd vdd pmos_rvt nfin=8
Npcomp2 outb out comp_stack vdd pmos_rvt nfin=8
Nncomp1 outb out vss vss nmos_rvt nfin=5
Nncomp2 outb heldb vss vss nmos_rvt nfin=2
Cw_comp_stack comp_stack vss {cwire}
Cw_outb outb vss {cwire}

* RC AVERAGES
* Pass gates hold the averages while the clock is gated, so the integrator restarts from them.
* A single nmos at mid-supply conducts unevenly up and down and pulled the average 15 mV low.
* 14 kohm keeps the averages' lag short enough for the loop to settle at ss and -40 C, where the
* starved stage has its steepest gain. At 10 kohm the ripple moved the 60% cases up at ff and 125 C.
Rp out rp {14k*rscale}
Nnholdp rp held avgp vss nmos_slvt nfin=2
Npholdp rp heldb avgp vdd pmos_slvt nfin=2
Cp avgp vss {20f*cscale}
Rn outb rn {14k*rscale}
Nnholdn rn held avgn vss nmos_slvt nfin=2
Npholdn rn heldb avgn vdd pmos_slvt nfin=2
Cn avgn vss {20f*cscale}
Cw_rp rp vss {cwire}
Cw_rn rn vss {cwire}
Cw_avgp avgp vss {cwire}
Cw_avgn avgn vss {cwire}

* INTEGRATOR
* Every device gets its own threshold offset, so the pair and the mirror are split into parallel
* devices to average them. Eight a side hold the pair near 7.5 mV, about 0.6% duty.
Nninp1 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp2 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp3 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp4 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp5 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp6 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp7 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninp8 mirror avgp tail vss nmos_slvt nfin=2 l=42n
Nninn1 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn2 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn3 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn4 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn5 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn6 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn7 integ avgn tail vss nmos_slvt nfin=2 l=42n
Nninn8 integ avgn tail vss nmos_slvt nfin=2 l=42n
* The mirror's own offsets are divided by about 3.6 by its source resistors, which have none.
* slvt keeps the mirror near 0.36 V with the resistors' drop, the middle of the range vctl needs.
Rmirror vdd mirror_source {30k*rscale}
Rout vdd out_source {30k*rscale}
Npmirror1 mirror mirror mirror_source vdd pmos_slvt nfin=1 l=42n
Npmirror2 mirror mirror mirror_source vdd pmos_slvt nfin=1 l=42n
Npmirror3 mirror mirror mirror_source vdd pmos_slvt nfin=1 l=42n
Npmirror4 mirror mirror mirror_source vdd pmos_slvt nfin=1 l=42n
Npout1 integ mirror out_source vdd pmos_slvt nfin=1 l=42n
Npout2 integ mirror out_source vdd pmos_slvt nfin=1 l=42n
Npout3 integ mirror out_source vdd pmos_slvt nfin=1 l=42n
Npout4 integ mirror out_source vdd pmos_slvt nfin=1 l=42n
* A resistor sets the tail current. A tail mirrored from a single diode device near threshold
* let one seed's current fall to a quarter, which slowed the loop and raised its offset.
Rtail tail vss {30k*rscale}
* While the clock is gated integ can rise to within 0.1 V of the supply, where an slvt pmos leaked
* vctl up by 17 mV/us. The rvt pmos leaks a tenth of that and still passes the top of vctl's range.
Nnholdi integ held vctl vss nmos_slvt nfin=1
Npholdi integ heldb vctl vdd pmos_rvt nfin=1
Cint vctl vss {200f*cscale}
Cw_mirror mirror vss {cwire}
Cw_mirror_source mirror_source vss {cwire}
Cw_out_source out_source vss {cwire}
Cw_integ integ vss {cwire}
Cw_tail tail vss {cwire}
Cw_vctl vctl vss {cwire}

.ends dcc
