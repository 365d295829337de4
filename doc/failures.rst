Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. All were seen on the schematic in ngspice, except those of the drawn clock buffer, which were seen on its layout and extraction.

Channel and pads
----------------

Negative inductance in the first skin fit
   With a skin corner near 100 MHz the fitted R-L branches held more inductance than the whole section, which left a negative outer inductance. The skin corner moved to 2 GHz and the outer inductance became the section's 162.5 pH less the branches' inductance at 1 GHz.

Diode sizes in square metres
   The kit's combined library sets ``.option scale=1u``, so diode area and perimeter are given in square micrometres and micrometres. Values in SI units gave about 1e-21 F. The cell now uses micrometre values.

Pad diodes stalled the transient solver
   With the kit's plain ``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5`` on the pads, a short clock-path run needed about 25 Newton iterations a time point against 3 without them. Both models carry an internal series resistance of under a nanohm, and a diode sitting at zero bias on a rail-to-rail pad then never meets ngspice's current tolerance. The kit's ESD variants (``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd``), with 1.1 ohm in series instead, converged at rest, but the lane at tt then stopped with a time step too small on the inner node of the receiving pad's diode, once at 36.6 ns and, with reltol 3e-3, again at 76.6 ns. The unterminated receiver pad undershoots to about -0.1 V, where that diode starts to conduct. The pad now clamps with the drain junctions of a gate-grounded nfet to VSS and a pfet with its gate at VDD (24 um in six fingers, 0.5 um long), which are BSIM4 junctions that the solver handles on every output in the lane, and its MIM plate grew to 9.2 x 9.2 um for 195 fF at tt. The kit's ESD diodes are left out until their models can run in the lane.

Transmitter
-----------

Parallel resistors ignored
   ``m=2`` on ``res_high_po_5p73`` simulated the same as one resistor, so the first segments came out at 88 to 98 ohm. Each leg now has one resistor sized by its length.

Pull-down out of range at ss
   One shared 255-ohm poly resistor with equal switches gave 64 ohm pull-down at ss, because the nfet's on-resistance spreads 2.2 times from ff to ss against 1.4 times for poly and pfet. The pull-up and pull-down legs now have their own poly, with the nfet held to about 25 ohm.

Mux duty on the complement pattern
   The complement clock came from one inverter and a pass gate on a heavily loaded node, which gave 35 ps of duty error. The pass gate moved ahead of the inverter, and the two clock phases are cross-coupled.

Slow pre-driver
   A 12 um NOR pull-up stack turned the pull-down on late and added 44 ps of duty error. It is now 32 um.

Timing at the wrong node
   Near-end timing of a series-terminated driver reads up to 80 ps wrong, because the near-end step rests at mid-rail until the reflection returns. Edges are timed at the far end of the line.

Redirect inside a comparison
   In ngspice's control language ``>`` inside ``let`` is output redirection, which gave 64 false bit errors. Comparisons use ``gt``.

Deskew line
-----------

Series switch pair on each unit
   A unit reached through two series NMOS (row above full, then column) puts the middle node's junction on the stage node whenever the row above is full, which is 15 junctions at every row boundary. With the pair in the other order the middle nodes follow the low bits and drop off at each boundary, a step backwards. The first cut gave each unit its own OAI21 gate and one switch instead.

Overloaded stages
   With 1.2/3.0 um stage inverters a full row cost about 200 ps, steps grew from 4.6 to 9 ps along the code and full nodes did not settle in half a period. The stages are 1.6/4.0 um.

A line too costly to simulate
   The first cut had a gate and a switch for each of its 255 units, about 1850 MOS devices. Its 256-code bench needed about 2 CPU hours a corner, and the first whole-lane run at tt was stopped by sign-off's 60-minute limit before it finished. With every unit off at code 0, 255 capacitors float behind off switches, and a short clock-path run then spent four times as long in each Newton iteration. The line was redrawn with each row's 16 units on its own stage node in binary groups of 1, 2, 4 and 8 plus one, each group behind one switch scaled with its weight. Delay then follows the total capacitance on the node, so the line stays monotonic, and it holds about 880 devices.

Unequal binary groups
   With each group's switch between the row node and its capacitors, and every group driven from a minimum OAI21, the wide switches' gates coupled to the row node far more than the narrow ones, and the step from code 7 to 8 read +11.6 ps on the rising edge and -1.2 ps on the falling edge. Each switch now sits between its capacitor plates and VSS, and each group's gate is scaled with its switch.

A longer time step
   Raising the first line's bench step from 20 to 40 ps saved no CPU time and raised the code-to-code noise from about 0.3 to 1.5 ps. The tapped line needed a shorter step still (Steps scattered by the time step).

Clock lost at high codes at ss
   In the lane bench's clock-path probe at ss (1.71 V, 105 C), ck_s still toggles at deskew code 160 but stops at codes 192 and above, and the line's own bench loses the pulse from code 243. The high time at ck_d grows with the code (509 ps at code 0, 556 ps at 200, 759 ps at 240). The cause is the load, not the drive alone. Each unit hangs on an nMOS switch, which passes a capacitor's charge only below about VDD - Vt, so a loaded node slows its rising edges far more than its falling ones. Summed over 16 stages, each of unequal slew against the next stage's threshold, the narrow phase shrinks stage by stage until a full row's slow edge no longer settles in half a period. The attempts below were each simulated on the schematic and none was adopted. The line was then redrawn without switched loads (Tapped chain and interpolator).

Second line with pass-gate MOS loads (not adopted)
   A second line hung each unit, a pMOS gate of 1.7 x 0.5 um with its well at VSS, on a pass gate (nMOS and pMOS switch in parallel), so that a unit loads both edges of its node, with a 3.2/10.5 um inverter for each of 16 stages and the decoder kept. Its deskew bench, one code every 4 ns, passed the clock at every code and corner (narrowest phase at ck_d 335 ps at sf) and met the range at every corner (529 ps at fs the least, 629 ps at ff), at 16 to 22 CPU minutes a corner. It was not adopted. It stepped backwards at every carry out of bit 0 (-2.2 ps at fs to -5.3 ps at sf), because bits 1 to 3 shared narrower pass gates and counted for less of their load within an edge, its largest step was 12.59 ps at sf, its own duty error at code 255 was -45 ps at ss to -137 ps at sf, changing by 63 to 156 ps over one UI of codes, and it put about 20 fF of each lane on the clock spine. In a scratch run of the lane at ss with it, the sampling clock's duty at duty code 0 was -0.207 UI and the rising path lost 64 of its 127 bits. Scaling each pass gate exactly with its units made every group count in full, but the loads grew 1.7 times, tt stepped from -8.4 to 15.3 ps and ss lost the clock from code 152.

MIM loads spread with the cap corner
   A short chain of 8 stages loaded by 1 x 1 um MIM capacitors behind nMOS switches added 84 ps a fully loaded stage at tt, 130 ps at ss and 50 ps at ff. The kit's MIM capacitance moves by 1.75 times between cap high and cap low, on top of the inverters' own spread, so a line with 1050 ps at ff would step about 11 ps at ss. The same chain with pMOS gate loads added 47 ps at ff and 61 ps at ss, because a MOS load follows the stage's drive over corners.

Twelve stages
   To bring the insertion near the 450 ps budget at tt, a chain of 12 stages with up to 24 units a node was tried. The first loaded node's high time fell to 383 ps at ff, and at tt and ss the chain lost the clock, because a full node slewed for most of half a period.

Pairs of nodes loaded alike
   A cut with 8 pairs of inverters, each row's units split over both nodes of its pair and hung on nMOS switches, put the pair outputs right to first order, but the inner nodes still carried each node's whole asymmetry. At code 255 at ss the far nodes' high time grew from 475 to 602 ps along the line and ck_d came out high for 665 ps.

Insertion floor of 16 stages
   A chain of bare 3.2/8 um inverters with 3 fF of wire takes 29 ps a stage at tt, so 16 stages cost at least 464 ps before any switch junction is added, and 12 stages do not pass the clock at ss. The plan's 450 ps for the line at tt needs another structure.

Tapped chain and interpolator
   The line is now a chain of 64 equal inverters with a tap buffer on every node, a 16:1 switch tree for the even taps (A) and one for the odd taps (B), and an interpolator of eight slices between A and B, followed by a mirror stage. No switched load hangs on the clock, every chain node carries the same load, so the stages cancel each other's edge asymmetry in pairs, and the mirror undoes the interpolator's. Each code step moves one slice from one tree to the other, and at a segment's end the tree with no weight on it changes taps, so the line is monotonic by construction. Its bench needs only the chain to settle once, because only the trees onward depend on the code. The scratch sizing runs used the kit's library file and ideal select lines, and their tap spacing came out 15 to 30% shorter than the product's under sign-off at tt and ff (equal at ss); the cause was not traced, and the sizes were set from the product's own runs.

Loads on every other chain node
   In a scratch chain with tap buffers on the tap nodes alone, the line's own duty drifted along the chain from -47 to -116 ps at tt, because the loaded and the bare nodes met each edge the other way round. Every chain node now carries a tap buffer, those on odd nodes drive nothing.

A tree holding two copies of one tap (not adopted)
   Tree A is two trees one even tap apart, both indexed by dsk[7:4]. A variant indexed the lower one by dsk[7:4] + dsk3, so that in odd segments both trees held the tap that A keeps across the segment's end. But then that tap's buffer drove two closed switches, came 15 ps late, and the odd segments stretched against the even ones.

A carry named like a chain node
   In the adder of that variant the carry out of bit 3 was named c4, the name of chain node 4, and its inverter held the chain node at 0.8 V while the chain drove it. It was renamed before the variant was dropped.

Idle leaves left floating
   The idle switch that evens out the load of a tap buffer had its far side left open, a node held only by leakage. The far sides are now tied to VSS. That did not change the scatter of the steps at tt and sf (Steps scattered by the time step).

Steps scattered by the time step
   Over all 256 codes the steps scattered about their mean by 1.3 ps at tt and 2.7 to 3.6 ps at sf (one sigma), single codes sat 4 to 8 ps off the line of their neighbours, and the bench read a largest step of 13.3 ps at tt and 23.2 ps at sf and steps back of up to -6.9 ps at sf. Reading each code later, tying the idle leaves and turning device bypass off (codes 0 to 15 at tt moved by at most 0.1 ps) changed none of it. The scatter sat at the high codes, and at a fixed code at sf successive rising edges at ck_d left up to 15 ps apart from one clock cycle to the next, which no circuit with a constant clock does. The cause was the simulator's time step. At 20 ps the step stayed at its maximum through every edge, about three points on each 55 ps edge, and the error of each of some 60 stages added up along the chain. Codes 208 to 223 at sf in a short copy of the bench stepped by -3.0 to 24.4 ps on the rising edge at 20 ps, by 6.8 to 9.3 ps at 10 ps and by 6.8 to 9.2 ps at 2 ps, and at 10 ps every delay sat within 10 ps of the 2 ps run. The 10 ps run also took less CPU time than the 20 ps one (136 against 148 CPU s), because each step needs fewer Newton iterations. Both deskew benches now run with at most 10 ps a step. The lane bench and the model's clock deck still run at 20 ps, so their clock path delays carry the same error of up to about 15 ps at the highest codes.

Own duty by tree branch (open)
   With the 10 ps time step the line's own duty error stays within 7.6 ps at every code and corner, but it moves in steps where dsk6 hands tree A from one branch of its top level to the next: at ss codes 64 to 127 sit about 4 ps below their neighbours, at ff codes 192 to 255 about 4 ps above, and at sf codes 64 to 127 and 192 to 255 about 5 ps below. At sf the two A trees also differ by about 3 ps, so the own duty alternates from one segment to the next. Over one UI of codes that moves the own duty by 6.1 ps at ss, 6.5 at ff and 10.7 at sf, against 5 ps, while tt and fs hold 4.6 and 4.2 ps (``signoff sim`` at each corner). The branches are drawn alike, and the difference comes from the branches that are not selected. Level 0 of each tree is selected by dsk[5:4] in all four branches at once, so every branch node toggles with its own tap, and those taps sit 64 codes (about half a clock period at tt) apart. Their edges reach the selected path through the open switches of level 1. In a scratch copy of the short bench at sf holding codes 64 to 79, with the leaves of the three unselected branches of every tree tied to VSS, the own duty moved from -3.7 to +1.1 ps up to +2.5 to +6.2 ps, about the level of codes 48 to 63 (2.0 to 5.6 ps in the full run). The fix is a leaf select per branch (dsk[5:4] and dsk[7:6] decoded to 16 lines) with each unselected branch node held low, so that only the selected branch toggles.

   That leaf select was tried in scratch copies of the line and of the short bench (``signoff sim`` on each copy, 10 ps time step). Each of the 16 lines was a NOR of y_j_n and z_k_n with an inverter, shared by the three trees, and a tree switch to VSS on each level-0 node, gated by the branch's inverted level-1 select, held the unselected nodes low. The own duty then stayed level across the branch change. Codes 64 to 79 at sf read +3.7 to +6.0 ps against -3.7 to +1.1 ps on the present line, codes 56 to 71 at sf spread over 2.6 ps against 7.2, and codes 56 to 71 at ss over 1.8 ps against 5.6, where the present line drops by 3.7 ps from code 63 to 64. At tt codes 0 to 15 spread over 3.0 ps against 4.6, the steps were unchanged, and the insertion grew from 715.9 to 726.2 ps. With a minimum nfet in place of the tree switch it grew to 719.1 ps instead.

   The change was not adopted, because ck_d lost a whole cycle at the change from code 63 to 64 at both sf and ss, where the present line only narrows one high time to 272 ps at sf and loses nothing. It widens the hazard described under Edges lost at a segment's end. In a copy of the sf deck that saved internal nodes, the upper A tree's branch was cut off 260 ps after the code changed, while the lower tree's new branch opened 360 ps after it, two gates behind its level 1. Tap 16 rose 80 ps after the change, and its high phase reached the upper tree's node for 130 ps and the lower tree's for 140 ps, so neither pulse passed the inverters that follow. Decoding each line as a NAND of y_j and z_k with an inverter, one gate faster, lost the same cycle at sf and gave a 5.2 ps own-duty spread over codes 56 to 71, which we did not explain. Before a branch select can be used, tree A must hold its tap across that change, for example with the latched select proposed for the segment's end. The full deskew bench was not run on either variant.

Slow settling after a code change
   In the deskew bench's record at ss (``signoff sim`` on d88234e), an edge can still leave ck_d 0.75 ps from its settled delay 2.28 ns after the code changed (the rising edge after the change to code 192) and 0.4 to 0.6 ps from it after the changes to codes 208 and 224, and at ordinary codes the delay still creeps by about 0.2 ps a nanosecond after 2 ns. A shorter word would save CPU time, but it reads more of those edges. Cutting each word of that record to 3.5 ns raised the largest step at ss from 10.94 to 11.85 ps, against the row's 12, so the bench keeps its 4 ns word and its 2.2 ns of settling.

Edges lost at a segment's end (open)
   At the start of an even segment tree A goes back from the upper to the lower tree while both trees change taps and A carries all the weight, and at ss ck_d lost an edge at codes 127 to 128 and 223 to 224. An index that holds A's tap across that end, such as the sum dsk[7:4] + dsk3 in a single tree with its own path for tap 32, stays constant while up to five code bits change, which is a function hazard, so no combinational decoder holds it steady. That variant lost edges at 14 code changes at ss (the select of level 0 fell for 570 ps at the change from code 15 to 16), and with select drivers slowed to about half a nanosecond at 16. Neither was adopted. A select latched while its tree carries no weight, and retimed to that tree's own tap clock, is the fix; it is not built, and the row deskew_glitches stays open.

Switched-load line of MOS gate units
   The line was redrawn as switched-load inverters: 32 inverters of 0.8/1.9 um in 16 rows of one inverter pair each, and 16 units a row, even columns on a pair's inner node and odd columns on its outer one. A unit is an AOI21 with an inverter after it and two gate loads of 0.42/0.35 um, an nfet whose channel is driven to VSS when on and VDD when off and a pfet whose channel is driven to VDD when on and VSS when off. The column and row thermometers are static 4-bit decoders. Not adopted by the time these runs ended. The deskew bench (``signoff sim signoff/haskew.toml deskew --corner X`` on the working tree before commit) ran at ss and ff only, at 4500 and 4547 CPU seconds. At ss it stepped by 4.30 to 9.83 ps over 1776 ps of range and at ff by 2.86 to 5.85 ps over 1119 ps, lost or gained no edge over the 105 code changes at the row boundaries, and kept ck_d high and low for at least 410 ps. Its own duty error runs from -7.2 ps at code 0 to -15.0 ps at code 241 at ss and from -4.6 to -12.5 ps at ff, so it misses the 10 ps row, and it moves by 5.36 and 5.33 ps over one UI of codes, just over the 5 ps row. The offset at code 0 comes from the input buffer and output stage, and the drift of about 0.5 ps a full row from the unequal slews of the rising and falling edges on a loaded node, which the inverter pair does not cancel. The insertion is 2864 ps at ss and 1838 ps at ff, and the line drew 0.94 pJ/bit at ss and 1.10 at ff at code 128. tt, sf and fs were not run in full, so the three rows of the specification are not shown at every corner.

Off units heavier than planned
   A MOS gate load that can't invert still carries its overlap and, for the nfet, the depletion charge of the well below it. Over a full swing at tt a 0.42/0.5 um nfet load measured 0.52 fF off against 1.42 fF on and the pfet 0.39 fF against 1.12 fF, so an off unit costs about 56% of what it adds when it turns on. In a scratch chain of 0.7/1.7 um pairs at tt, eight off 0.42/0.3 um units on each node took a pair from 80 to 147 ps, and turning them on took it to 234 ps. A longer load improves the ratio (about 45% at 1 um) but needs a stronger stage for the same step and more energy. The line's insertion therefore comes out at about 2.4 ns at tt rather than the 0.8 to 1.0 ns that off units adding little would give.

A decoder too costly to simulate
   In a 20 ns scratch run of the line at tt with a fixed code, the loads driven from ideal sources took 20 CPU s (2307 time points) and the same line with its 255 unit gates and decoders 115 CPU s (16277 equations). Over 8 ns the run took 55 CPU s with bypass off and 49 with it on, and abstol 1e-9 with vntol 1e-4, or reltol 3e-3, saved nothing, so ngspice evaluates the static gates at nearly every iteration. Ten devices a unit is the least for a static gate that drives both channel polarities, so the gates cost about 4.7 CPU s a simulated nanosecond, and the 585 ns bench took 4500 CPU s at ss and 4547 at ff on this machine, against the plan's 6 CPU minutes.

Full rows loaded through the column lines
   The first unit gate was on when its row was full or the row below was full and its column line high. In a full row with its column line high both pull-down paths of the AOI21 held the nfet load's channel, so each load's charge moved more freely than with one path, and the line's delay followed the column lines in every full row. At tt the short bench read a step of 0.06 ps from code 239 to 240 and 2.6 ps from 127 to 128, where every column line falls, against 5 to 6 ps elsewhere, and in a scratch deck the delay to row 7's input moved by 6 ps at a code change inside row 7. Each unit now takes a current-row line (the row below full and its own not), so a full row holds its units through one device whatever the column lines do. In the same scratch deck the delay to row 7's input then held within 0.02 ps across the change from 127 to 128, which stepped by 4.75 ps.

Row lines late and racing the column lines
   At ss the first row line crossed 0.5 ns after its code bit and the unit it turns on reached its rail 0.7 ns after it (scratch deck, code 15 to 16). At tt the row line of the change from 127 to 128 came before the column lines fell, and the units of row 8 turned on for 0.3 ns. Neither moves an edge out of the clock, but the bench reads codes next to a row boundary over 2.4 ns words from 0.8 ns after the change, and the other codes over 1.8 ns from 0.55 ns, which makes the sweep 585 ns long.

Switched-load line left out for its simulation cost
   The line above was not put into the lane. On top of the three rows it holds where it ran and the two own-duty rows it misses, the line costs three times the tapped line's CPU time in every bench that holds it. At tt with a fixed code, 40 ns of the clock receiver and the line took 238 CPU s with the switched-load line and 77 CPU s with the tapped line (``ngspice -b`` of two scratch decks side by side on this machine, ``rusage all``), because each iteration of its 2976 devices costs about four times as much although it needs fewer iterations (15815 against 21999). The lane, the model's clock deck and the deskew bench all hold the line, and with the tapped line the CI run on 3ce2574 already took 98.5 minutes of wall time on the slower machine, against the CI's 120. The specification's block (pending part ``deskew_switched_load``) needs a unit that is cheaper to simulate, or a bench that needs fewer simulated nanoseconds, before it can replace the tapped line.

Decoder at every unit, again measured
   The second switched-load line decodes its code once for the whole line (two 4-bit thermometers, 15 coarse lines of 16 units and 15 fine lines of one) and drives each line's unit channels straight from its driver, so a unit is two MOS gates and no gate, and the line holds 610 transistors. In 40 ns of the clock receiver and line at tt with code 128 held (``ngspice -b`` of two scratch decks side by side, ``rusage all``), the line as built took 30.2 CPU s and 16637 iterations against 39.0 CPU s and 20984 iterations for the tapped line. An earlier cut with 34 pairs took 43.4 against 60.9 CPU s in the same decks while the machine carried more runs. Its deskew bench took 345 to 414 CPU s a corner, against 1176 CPU s for the tapped line's bench at tt in the same hour (``signoff sim`` on a copy of 1e9e6dd).

Two groups on one pair at ss (not adopted)
   The first scratch cut of the second line had 16 pairs of 0.8/1.9 um inverters (32 loaded stages), each coarse group on one pair of each kind, so most pairs held two groups. With ideal code sources its own duty drifted by -16 ps over the range at sf and +6 ps at fs with no skew. Skewing each pair's two inverters oppositely (pfet 15% up in the first and down in the second, the next pair the other way round) cut the drift at sf to -4.5 ps, but at ss the own duty rose from -0.5 ps at code 128 to +12.9 ps at code 255, as each pair's second group turned on: a node with eight units on took about 140 ps a stage at ss, and the residual of the unequal slews grew faster than the load. Skewing both inverters of a pair the same way (pfet 30% up in A pairs and down in B pairs) instead shifted the code-0 duty to between +21 and +50 ps at tt, sf, fs and ff, with either sign of the skew. The line now has 32 pairs (64 loaded stages) with at most one group a pair. With the opposite skew at 8% its scratch copy held the own duty within 9 ps of zero at every corner and code tried (0, 128 and 255), and its insertion rose from 2.4 to 3.4 ns at tt.

Light groups next to the head and the last stage
   In that scratch copy at ss the group on the last pair weighed about 4% less than the others, and the carry from 239 to 240 stepped by 2.2 ps against fine steps of about 7.3 ps. The group on the first pair, next to the input buffer, was light too (6.3 ps). Each end of the chain now has a pair of its own that carries four off units on each node and no group, after which the carries into codes 16, 128 and 240 at ss read 5.4 to 6.7 ps in the scratch runs.

Code lines still settling when read
   In a scratch copy of the deskew bench at ss (1.75 ns words, each stage read from 0.4 ns after the change) code 128 read 3.7 ps short of a fixed-code run. The coarse line's driver input is 16 minimum inverters on a minimum decoder gate, and at ss the line crossed 90% of its swing 0.56 ns after its bit changed. Read from 0.75 ns, every code of codes 126 to 129 came within 0.6 ps of its fixed-code run, so the bench reads each stage from 0.75 ns after a change.

Edges pushed in flight by the code lines
   When a line switches, the charge of its units' channels kicks the chain nodes under them, and edges in flight move. In a scratch copy of the bench at ss the end-to-end delay of edges that crossed the line during the boundary dither from 127 to 128 ran from 5541 to 5626 ps against 5572 settled, while ck_d kept every edge. The first full run at ss (1.875 ns words read from 0.75 ns, ``signoff sim`` on the working tree) stopped at code 16: chain inverter 10 saw no falling edge both enter after 0.75 ns and leave before the word's end, because an edge pushed 0.12 ns early had entered before 0.75 ns. The words are now 2 ns. The normal code changes then fall at one phase of the clock, and the dither at every row boundary still changes the code at four.

Fine units lighter than a sixteenth of a group
   With every driver sized to its load (16 minimum inverter pairs for a coarse line, one for a fine line), every coarse group weighed 1.5 to 5.4% more than 16 fine units of the row below it at ss (``signoff sim`` on the working tree), and the carries stepped by up to 13.2 ps at ss against the row's 12. The same at tt and ff read carries of 6.9 to 9.5 ps and 6.0 to 8.1 ps, about 1.25 to 1.8 fine steps. Moving the fine units from a pair of their own onto the groups' nodes, so that both segments share their nodes, did not help (groups 3.6 to 7.4% heavy, carries up to 15.1 ps at ss). In fixed-code runs at ss 8 fF more wire on every fine line of the 34-pair cut changed nothing, while fine drivers 8 and 16 times stronger raised the row's 15 fine steps from 103.8 to 107.3 and 107.7 ps and cut the carry from 127 to 128 from 13.0 to 9.6 and 9.1 ps. A fine line holds one unit on one node, and that node's edges pull the line through the unit's gate, while a coarse line's units sit on both nodes of two pairs, whose opposite edges cancel. Every line now has the coarse line's driver, and the groups weigh -0.2 to +3.2% of 16 fine units at ss and -0.7 to +2.4% at ff.

Stage sums scattered by the time step
   Each stage of a 2 ns word is read from one or two edges, and the simulator's error on an edge changes with where its time steps fall, which differs from word to word. At sf the bench's codes 15, 16, 17, 32 and 33 (``signoff sim`` on the working tree that became b93d411) read 0.0 to 1.7 ps off fixed-code runs at the same 10 ps step, the falling delay of code 16 the most (+1.70 ps). Reading from 0.6 to 0.85 ns after the change, or finding each crossing on a cubic through four points rather than a line through two, moved no code by more than 0.3 ps. In a scratch copy at a 5 ps step, codes 33 and 34 read within 0.8 ps of fixed-code runs at 5 ps, and a fixed-code run took 2.4 times the CPU. The bench keeps 10 ps, so a step it prints can be up to about 2 ps off, and the own duty about 1.7 ps.

Own duty in the first row (open)
   In the full bench at every corner (``signoff sim`` on the working tree that became b93d411), the own duty error rises through codes 0 to 15, from +3.1 to +7.5 ps at sf and from 0.1 to 2.9 ps at ff, falls at the carry to code 16 and then stays within a band of about 3.5 ps up to code 255. The change over one UI of codes therefore reads 8.78 ps at sf and 5.21 ps at ff against the row's 5, while tt, ss and fs read 4.59, 3.66 and 3.50 ps. Within a row the fine units alternate between the four kinds of node and the duty zigzags by about 2 ps from one code to the next, but only in the first rows, where the groups under the fine units are off, does each set of four units leave it higher (about 0.7 ps at sf), while in the last rows, where they are on, it comes back level. A fine unit thus moves the own duty by an amount that depends on the load already on its node, which the skew of the pairs, set at 8%, does not cancel on lightly loaded nodes. 20 fF more wire on every fine line left codes 0, 14 and 16 at sf within 0.2 ps (fixed-code scratch runs, 3.13, 7.39 and 0.35 ps against 3.17, 7.61 and 0.28), so the lines' own bounce is not the cause. The row stays open.

   The tables of that bench show more than the first row. From code 16 up alone, the change over one UI still reads 6.52 ps at sf and 3.56 ps at ff, because the zigzag and a slow fall of the duty over the rows (about -0.16 ps a group at sf, fitted to the row means from row 1 up) take most of the 5 ps. Split by kind of node, a fine unit at sf moves the own duty by -1.6 ps on the inner node of an A pair and +1.4 to +1.8 ps on the outer node of a B pair, against +2.8 ps on the outer node of an A pair and -2.1 to -2.3 ps on the inner node of a B pair, and it weighs 5.29 and 5.41 ps on the first two against 5.99 and 6.25 ps on the others. The first two kinds weigh less at every corner, and at tt and ff they also move the duty less, while at ss and fs no kind moves it by much more than 0.8 ps. The figures at tt and fs were read from the records of that bench. The attempts below were run on the schematic. The fixed-code runs hold codes 0 to 17 in one transient of the bench's deck at the corner, read with the bench's own reader. On the present line they read codes 0 to 15 at sf within 0.6 ps of the bench, and code 16, which they reach without the bench's dither, 1.2 ps higher.

   1. Fine unit j moved to the inner node of group j's A pair for odd j and to the outer node of its B pair for even j, with the units unchanged (fixed-code run at sf, 35 CPU s, and each fixed-code run below took 22 to 36 CPU s). The first row then reads 2.00, 0.15, 1.76, 2.81, 2.94, 2.73, 2.43 and 1.04 ps at codes 0, 1, 2, 4, 8, 12, 14 and 15, against 3.14 to 7.59 ps for the present line in the same deck. The fine units weigh about 7% less there than the mean over the four kinds, and group 1 came out 6.8% over 16 of them, against -0.2% on the present line, which leaves too little room under the +7% row.

   2. The coarse groups moved to the same two kinds of node as well, eight units on each (fixed-code run at sf). The off units no longer balance the two edges, and the own duty reads +84 ps at code 0 and +101 ps at code 32 at sf. Rejected.

   3. Attempt 1 with fine units of 0.42/0.38 um (fixed-code runs at sf, ff and ss). Group 1 weighs -3.3%, -3.7% and -2.5% against 16 of them, which is too heavy a fine unit. The first row spans 0.32 to 2.95 ps at sf and -0.88 to 0.04 ps at ff.

   4. Attempt 1 with fine units of 0.42/0.37 um, in the full bench at sf and ff (``signoff sim signoff/haskew.toml deskew --corner X`` on a working tree of 1931568 with that change, 607 and 600 CPU s with the two corners side by side). The change over one UI reads 6.55 ps at sf and 3.58 ps at ff, so ff meets the row and sf still misses it. Every other row is met at both corners: steps of 3.40 to 9.08 ps at sf and 3.07 to 6.07 ps at ff, groups at -1.1% to +3.7% and -1.6% to +2.2%, ranges of 1490 and 1166 ps, narrowest pulses of 419 and 437 ps, own duty within 4.7 and 4.2 ps and no glitch. At sf the worst run goes from +3.04 ps at code 12 to -3.51 ps at code 61. The even codes of the first row average +2.4 ps against -1.2 ps over the other rows, and from code 16 up the change reads 4.97 ps. Rows with an odd number of groups on sit about 0.4 ps below the others, because a fine unit on a loaded inner node of an A pair lowers the duty more than one on a light node (3.1 ps for unit 1 in row 1, against 2.1 ps in the first row). tt, ss and fs were not run, and the planted fault was not tried on this wiring.

   5. Every fine unit on the end pairs' nodes, which carry no group (odd units on the inner node of pair 0, even units on the outer node of pair 31), with 0.37 and 0.40 um units (fixed-code runs at sf and ss). The units there weigh so little that group 1 comes out 16% and 7.4% over 16 of them at sf, and with 0.37 um units the own duty drifts across the row by -4.0 ps at sf and +4.6 ps at ss. Rejected.

   No attempt met the row at sf, so the line is unchanged. Attempt 4 takes out most of the zigzag and of the rise within the first row, but the first row as a whole still sits about 3.5 ps above the other rows at sf, and that alone keeps sf over the row.

Energy of the line
   At code 129 at tt the line drew 1.392 pJ/bit in the CI run on 6f3766b, against the plan's 1.1. To see where it goes, we ran the clock receiver and the line alone with code 129 held, with every chain inverter, the input buffer, the output stage, the line drivers, the decoders and the units' wells on supplies of their own, and read two clock cycles from 12 ns (scratch decks at tt, ``ngspice -b``, cells of 6f3766b). They drew 1.384 pJ/bit, which removing the units and then the wire split as below.

   .. list-table::
      :header-rows: 1

      * - Part, code 129 at tt
        - pJ/bit
      * - 64 chain inverters, their own gates and junctions
        - 0.592
      * - chain wire, 1 fF a node
        - 0.103
      * - unit wire, 0.2 fF a unit
        - 0.088
      * - 129 units on, 1.89 fF each
        - 0.395
      * - 142 units off, 16 of them on the end pairs, 0.78 fF each
        - 0.182
      * - input buffer
        - 0.012
      * - output stage, 0.010 of it the clock buffer's input stage
        - 0.015
      * - line drivers and decoders at a held code
        - below 0.002

   The unit figures come from codes 0 and 255, which drew 0.91 pJ a cycle apart. The chain wire drew 3.2 fJ a cycle for each fF, its ideal CV², and added 5.0 ps a node for each fF, so the crowbar current of the loaded edges is small and the energy is the switched capacitance. The same decks split the insertion at code 0 (3521 ps) into 1883 ps for the bare chain, 321 for its wire, 271 for the units' wire and 1046 for the 271 off units.

   Scaling the chain and the units' weight together keeps the range, but it buys little at a held insertion. The wire stays, and an off unit keeps a floor of about 0.45 fF of overlap and fringe at any length. Units of 0.42/0.30 um held 0.74 fF off and 0.93 fF between off and on, and units of 0.42/0.25 um 0.69 and 0.76 fF (scratch decks at codes 0 and 255). By that split, a chain at 0.85 of its size with 0.30 um units keeps the range but takes about 3740 ps at code 0 for about 1.24 pJ/bit. Folding the chain's devices into two fingers that share a drain did not help, because the junctions are a small part of a node. With two-finger pfets the line took 3599 ps at code 0 and drew 1.397 pJ/bit at code 129. The floor belongs to each device, though, so a coarse line's four units on a node can be two devices twice as long, with the same difference between off and on and about a third less load when off. That frees the insertion to shrink the chain.

   Attempt 1 (adopted). The chain pairs at 0.8 of their size (pfets of 1.64 and 1.40 um over 0.64 um nfets) and the input buffer with them (3.36/1.2 um), each coarse node's four units as two devices of 0.42/0.505 um, and fine units of 0.42/0.265 um, which weigh half a group device. The output stage, line drivers, decoders, wire and placement are unchanged. Figures from ``signoff sim signoff/haskew.toml deskew --corner X`` at each corner on the working tree that became e29577f, three benches side by side.

   .. list-table::
      :header-rows: 1

      * - Corner
        - tt
        - ss
        - ff
        - sf
        - fs
      * - Energy at code 129 (pJ/bit), own row at most 1.1 at tt
        - 1.076
        - 0.990
        - 1.183
        - 0.943
        - 1.263
      * - Smallest and largest step (ps)
        - 4.22, 7.27
        - 4.36, 8.33
        - 2.98, 7.27
        - 2.98, 8.88
        - 4.25, 6.84
      * - Coarse groups against 16 fine units (%)
        - -0.1 to +2.4
        - -2.4 to +0.9
        - +1.7 to +4.7
        - +1.8 to +4.1
        - -1.1 to +1.5
      * - Range (ps)
        - 1356
        - 1754
        - 1101
        - 1403
        - 1422
      * - Insertion at code 0 (ps)
        - 3490
        - 4496
        - 2769
        - 3901
        - 3376
      * - Narrowest high or low time, changes included (ps)
        - 418
        - 431
        - 431
        - 417
        - 405
      * - Own duty error, worst code (ps)
        - +2.5
        - -2.6
        - +2.8
        - +5.6
        - -7.0
      * - Change of own duty over one UI of codes (ps)
        - 2.73
        - 2.44
        - 3.97
        - 5.34
        - 2.69
      * - Glitches
        - 0
        - 0
        - 0
        - 0
        - 0

   Every row is met at every corner but the own duty's change at sf, which drops from 8.78 to 5.34 ps against 5, and ff now meets that row (3.97 against 5.21 ps). The short bench at tt steps by 5.37 to 7.13 ps, and under the planted fault ``deskew_wrong_line`` (a patched copy of the same tree) by -14.71 to 28.92 ps, so the fault is still caught. The range shrank by about 6% at every corner with the lighter units, so ff keeps 51 ps over two UIs, and the largest step at ss fell from 10.96 to 8.33 ps. The insertion at tt is 31 ps shorter. The groups now weigh more than before at the cold corners (ff, sf) and less at the hot ones (ss, fs), and at ss the lightest sits 0.6% from its row. The lane bench at tt (``signoff sim signoff/haskew.toml lane --corner tt`` on the same tree) trained to deskew code 106, compared 254 bits with no error on either path, and read an eye 0.950 UI wide, ``model_sampling_ui`` 0.0078 and 6.66 pJ/bit for the lane, 1.059 of it in the line at that code.

   At the crossings (``signoff sim signoff/crossed.toml deskew --corner X`` on a50fd9c) the resized line holds every row but one: at ss_cold (ss, 1.71 V, -20 C) its lightest coarse group weighs 3.19% less than 16 fine units of the row below it, against -3%, with the carry still 3.12 ps forward. Why the group weight moves further there than at the locked corners (-2.39% at ss) was not looked into. The group devices and the fine units now differ in length, which they did not before. It was not mended, and the case is listed for the crossings.

Row boundaries at the ends of the bench's runs
   The deskew bench runs its 256 codes in four transients. The runs from codes 0, 64 and 128 each ended 2 ns after their last change, the row boundary at 64, 128 or 192 with its dither, while the line's insertion is 2.8 to 6.4 ns, so an edge gained or lost at those three changes never reached ck_d before the run stopped, and ``deskew_glitches`` could not see it. Each run after the first now starts on the last code of the run before, so every boundary and its dither lie inside a run with the line's whole insertion after them, at no extra simulated time. A test fails on the old split. With that split the first cycle at code 129 still carried the tail of the dither at 128 and read the line's energy 0.4% high at tt (1.0816 against 1.0777 pJ/bit settled) and 0.6% at sf, so the energy is read over the third cycle after the change, in a 4 ns word.

Shorter deskew words
   To cut the bench's CPU time each word is now read until 0.2 ns past the next change, before any line moves (no line moves within 0.25 ns of a change at ff or 0.35 ns at ss), and a word after a change of one fine line is read 1.175 ns past its settling in place of 1.25, so a run simulates 127.4 ns in place of 144.5 and takes about 11% fewer iterations. Every code's delay came within 1.35 ps and its own duty within 1.54 ps of the earlier bench at ss, ff and sf, inside the scatter that the stage-sum study accepted. The code changes now fall at eight phases of the clock in place of one, which about doubles the code-to-code scatter of the own duty (0.48 ps one sigma against the earlier bench, where shifting its whole timeline by 10 ps gave 0.20). The own duty's change over one UI of codes moved from 2.73 to 3.20 ps at tt, 2.44 to 3.30 at ss and 5.34 to 6.54 at sf, where that row was already missed; the earlier bench with its timeline shifted by 10 ps read 5.53 there. Settling a fine change for 0.6 ns read code 53 at ss 2.44 ps low, a behavioural clock source scattered the codes by 0.5 ps in place of 0.3 and shifted them by 0.2 ps, behavioural code bits read two codes at sf 85 ps short for a cause not found, two runs in place of four saved nothing, and reltol 5e-3 or vntol 1e-5 saved 2 to 6% of the iterations on a 40 ns slice. None of these was kept.

Clock receiver and duty corrector
---------------------------------

Complementary outputs latched
   Weak cross-coupled inverters between ck_s and ckb_s overpowered the small receiver inverter, and no clock reached ck_s. They were removed, and the trim takes out the skew left between the two output paths.

Switched resistor chain on a moving source
   The first corrector bypassed parts of a resistor chain with nMOS switches that sat on the degenerated source of the starved device, up to about 1 V. Bit 4 moved from 13 to 21 units over corners and fs stepped 11.9 ps. The corrector now starves through a fixed poly resistor and switches binary-weighted gate loads held at ground.

Bit 4 driven from a minimum gate
   Bit 4's 35 fF of gate loads driven from a minimum NAND bounced and gave about 12 units for 16. Each code line now has inverter drivers sized to its load.

Untrimmed duty at tt
   Code 0 left +27 ps of duty at tt. Two fixed load units on the second starved node centre it.

Code swept too fast
   A single transient at 2 ns a code misread about 11 codes at ss by up to 36 ps. The rxclk bench then ran a fresh transient for each code. It now runs one transient again, which stops at each code while the code sources change, and holds each code before it reads a cycle. In its full sweep at ss, 1.0 and 1.5 ns of settling misread the carry from code -16 to -15 by 5.1 and 1.5 ps, and 2.5 ns read every code within 0.01 ps of the fresh transients. With 1.5 ns every change of one or two bits read within 0.14 ps, so the bench settles 2.5 ns where three or more bits change and 1.5 ns otherwise, and reads within 0.06 ps.

Duty rounded late in a run
   In that single transient the duty read from two 'when' measures stepped in 0.1 ps, because ngspice keeps such a measure's time to seven digits, and 150 ns into the run that is 0.1 ps. The duty now comes from one trig and targ measure, whose difference keeps its precision.

Every code at every input
   Sweeping all 63 codes at every input duty took 5 to 6 CPU minutes a run, about 320 CPU minutes over the rows that use the bench. A run with an input duty error now walks the training rule in the control loop and simulates only the codes it visits (15 at tt for +0.1 UI, 74 CPU seconds). The full sweep stays for zero input, where range and step are read.

Control-language details in the walk
   ``sgn()`` returns nothing in ngspice's control language, so the reading was blank, and the deck now negates the rounded magnitude. ``echo`` writes about five significant digits while the deck quantises the full value, so the post script compares its own rule with the deck's walk and fails on any disagreement.

Receiver duty at the skewed corners (open)
   In the lane at duty code 0 the sampling clock's duty error is +0.173 UI at sf and -0.128 UI at fs. The bench ``rxclk_rx`` feeds the shared receiver a clean 1 GHz clock with 200 ps edges, about what the clock line's loss leaves, and loads it with the lane's 235 fF of spine. The receiver adds +28.5 ps of high time at sf, -21.2 ps at fs and +9.6 ps at tt (``signoff sim`` at each). The first inverter switches 208 mV below the centre of the transmitter's swing at sf, and the second stage drives the spine with unequal edges. The rest of the lane's error at those corners, about 58 ps at sf, is the deskew line's own duty at its code. An AC-coupled first stage (200 fF MIM, biased through res_high_po from a replica inverter) was tried in a scratch deck and put the first threshold on the swing's mean, but with 250 fF of spine the output still came out -28 ps at sf and +18 ps at fs from the second stage, so it was not adopted. The receiver is unchanged.

Corrector out of range under mismatch at ss
   The rxclk bench with its 10 mismatch samples was run at the four crossings of ``signoff/crossed.toml`` and, for comparison, at the locked ss and sf corners (``signoff sim`` at each, sign-off holding the mismatch row at tt alone). Sample 8 with +0.1 UI at the input starts at +0.209 UI at ss with 1.71 V and -20 C, +0.220 UI at ss with passives low, +0.223 UI at ss and +0.199 UI at sf. The walk stops at code -31 and leaves 0.0425, 0.0490, 0.0306 and 0.0197 UI, so the first three miss the 0.03 UI row. Every other trim leaves at most 0.0094 UI, and both ff crossings meet the row. We reran that sample's deck at -20 C in a scratch copy with the same seed and read the high time at each stage at code 0. Against the run without mismatch, the shared receiver moved it by -1 ps, the bench's 16-inverter stand-in for the deskew line (0.84/1.68 um stages, smaller than the line's own) by +41 ps and rx_clkbuf by +21 ps. The same sample's corrector moved ck_s by only 83 ps from code 0 to -31, against 116 ps without mismatch, with its steps shrinking from 4 ps at code -1 to 1 ps at code -31. Why that sample's steps shrink was not found. With the stand-in's stages widened to the line's 1.6/4.0 um in another scratch copy, the same sample started at +93.8 ps and its walk ended at code -31 with 3.9 ps (0.0078 UI) left, so the row then holds only at the end of the corrector's range. The clock path is not changed here. The row stays on the pending list for the two ss crossings, and at the locked ss corner no item fails, because sign-off runs the samples at tt alone.

   With each sign's bank split over two nodes and the extracted buffer in the lane's benches, the locked ss corner was run again (``signoff sim signoff/haskew.toml rxclk --corner ss --at dcd_in_ui=0.1 --samples 10`` on the working tree of fe73c65). Sample 8 now starts at +0.174 UI, and its walk ends at code -17 with 0.0027 UI left, well inside the corrector, against 0.0306 UI at code -31 before. The ten samples leave at most 0.0058 UI (sample 5) and the run without mismatch 0.0077 UI. The buffer's devices changed, so its own mismatch draws in sample 8 are not those of the earlier run, and we did not split the new start between the stages. The negative side now reaches 164 ps at ss without mismatch, against 116 ps before. At the crossings ss_cold and ss_passives_low with +0.1 UI at the input (``signoff sim signoff/crossed.toml rxclk --corner X --at dcd_in_ui=0.1 --samples 10``), sample 8 starts at +0.156 and +0.176 UI and leaves 0.0028 and 0.0035 UI at codes -17 and -21, against 0.0425 and 0.0490 UI at code -31 before, and no sample there leaves more than 0.0062 UI. The row stays on the pending list until ``make crossed`` has run every input and crossing on the extracted buffer.

Code read before it settled at ss
   The rxclk deck read each code through a fixed 1.9 ns window after its settling. At ss with +0.1 UI at the input, code -12 read -3.081 ps, where long holds of that code settle at -3.932 ps. The deck now stops at the first ck_s rise at least 2.5 ns (3 ns where three or more bits change) after the code change, reads the ckb_s rise that follows and changes the code at once, which reads -3.947 ps there and takes about 19% less CPU time. The settling is never shorter than before, and a run whose clock stops writes a line that the post script refuses. ``duty_after_trim`` at ss and +0.1 UI now reads 0.0079 UI, the settled figure, against 0.0062. Against a 5 ps reference the full sweep at tt came within 0.37 ps a code (0.30 before) and its range within 0.31 ps, a little over the 0.2 ps that the earlier study accepted. ``bypass=1`` (12% less CPU, 0.70 ps off the reference), reltol 3e-3 (no saving), a behavioural clock source (20% less CPU, 0.44 ps off with a 0.17 ps bias), reading the ckb_s to ck_s pair when the duty is positive (pairs up to 3 ps off at 2.5 ns at ss) and a 2.0 ns settling (0.28 ps off at ss against the 0.13 ps accepted) were tried and not kept.

Duty of the real clock path with the receiving die low and the transmitting die high (open)
   The rxclk bench drove the clock pad from a 50-ohm source with 70 ps edges and passed the received clock through a 16-inverter stand-in for the deskew line, which carried about -40 ps of duty of its own. It now drives the pad through the forwarded clock lane and its channel, with the real line at code 128, and trims ck1g so that the pad carries the input error. In a scratch deck of that path at sf, code 0 and no input error, on the extracted buffer of 5ca6172, the pad's high time was 3 ps short of 500 ps, the clock receiver added 51 ps, the line 5 ps and the buffer 39 ps, so the sampling pair started at +91.5 ps. Over thirteen crossings of process, supplies and temperature the buffer alone added +14 to +41 ps at code 0, and ck_d ran from -62 ps (fs) to +65 ps (ss, -20 C, receiver at 1.71 V and transmitter at 1.89 V).

   At that ss crossing with +0.1 UI at ck1g the pair read +183.5 ps at code 0, +126.9 ps at -14 and +85.0 ps at -31, against a reach of 136 ps with no input error. The first negative node, s2, is pulled up only while n3 is low, and with the high phase already long and s1's own delay added there that is 207 ps. At code -31 s2 reaches about 1.55 V before its starved fall begins, so its loads hold less charge and the negative codes lose most of their effect.

   Four changes to the buffer were tried. Each was judged on the rxclk path in scratch decks with the input error applied at ck1g, except where a bench is named.

   1. Each starved pull-up doubled to two 4 um pfets, on the schematic with 6 fF on each starved node: with +0.1 UI at the ss crossing code -31 read -3.4 ps against +51.3 ps for the schematic as built, but the step at ss from code 30 to 31 grew from 6.7 to 11.5 ps. With 6 um it read +8.8 ps and stepped 8.3 ps.
   2. Two 4 um pull-ups, 0.6 um resistors and the output pass gate at three quarters of its width: on the schematic -13.9 ps there, -21.7 ps at sf, and 122.9 ps each way at ff. Drawn and extracted (DRC and LVS clean), the same case read +45.5 ps, the steps at ss from code 29 up were 16.8 and 41 ps, and the clkbuf bench read 396 ps at code +31 at ss, so it was not kept.
   3. The output pass gate at 1.0 and 0.5 um in place of 1.68 and 0.84 um, which makes the ck_s path slower than the ckb_s path and moves code 0 by -23 to -46 ps (tt +0.029 UI against +0.080, sf +0.144 against +0.190, in the bench's full sweeps). Drawn and extracted, the block's own sign-off passed. In the rxclk bench at every corner (``signoff sim signoff/haskew.toml rxclk -j 8``, the bench of 1d488d3) ``duty_after_trim`` now leaves at most 0.0255 UI (sf, +0.1 UI, at code -31 with the walk out of range) against 0.0712 UI for the buffer as built, and the ss crossing 0.075 UI against 0.146. The sf full sweep, which stopped at +253 ps at code +31 and gave no range or step, now reads 126.9 ps and 7.1 ps. The largest step at ss grew from 9.7 to 11.7 ps, from code 30 to 31, where the long high phase leaves the negative nodes a short pull-up. This change is kept.
   4. On top of the buffer as built, the inverter of the ckb_s path at twice its width, which moves code 0 by about -16 ps: extracted, sf with +0.1 UI read +19.2 ps (0.038 UI) at code -31. Three times its width needs a pfet taller than the row, which failed DRC.

   The figures above were read at the bench's earlier 10 ps step with reltol 3e-3 and device bypass. At its 5 ps step with the default tolerance (Readings scattered by the step, the tolerance and device bypass) the largest step at ss is 9.70 ps, from code +30 to +31, and ``dcc_step`` is met, while ``duty_after_trim_0p12`` at sf (0.0646 UI at +0.12 UI) and ``duty_after_trim_ss_cold_split`` (0.0841 UI at +0.1 UI) stay on the pending list. The attempts show that each starved stage's own delay at code 0 is about as large as its range, so the pulses inside the chain move far from half a period wherever the path starts with a long high phase, and a node of either sign then loses reach. Closing the rows needs that code-0 delay reduced against the range, or less duty from the clock receiver under split supplies.

Drawn clock buffer
------------------

These were met on the layout of rx_clkbuf (``layout/rx_clkbuf.py``) and on its extraction, capacitance only, except where an entry names the schematic.

Vias drawn at the cut size
   The first layout painted Magic's via1 as 0.15 um squares. Magic draws a via with its 0.055 um border included, so no cut reached the GDS, every met2 stub was open, and LVS found 152 nets in the layout against 63 in the schematic while DRC passed. Via1 is now painted 0.26 um square.

Starved nodes routed through the channels
   The first placement routed every net through the channels above and below the row, which gave n2 23 fF and n5 25 fF of wire. In the clkbuf bench at tt the clock was lost at code +31, and with the wire on n2 and n5 deleted from the extracted netlist the same deck read 127 ps of range. The starved nodes now run on a met1 bar in the gap with a contact on every cap finger, the cap fingers sit at 0.8 um instead of 1 um, the stages that follow each other are joined by short met1 straps in the gap, and each poly resistor meets its starved nfet's source on li. That left 9.5 fF on n2 and 10.2 fF on n5, about half of it the fringe of the 31 cap fingers' poly outside the diffusion.

Poly contacts too close to the pfet diffusion
   With the starved nodes' bar above the gate contacts, the cap fingers' poly contacts came 0.215 um from the pfet diffusion, against 0.235 um in Magic's rules (licon.9 with psdm.5a). The bar moved to 0.45 um below the gate contacts, which also takes it off the n-well and cut n2's coupling to VDD from 5.8 to 2.3 fF.

First edges not settled at ss
   The rxclk bench read the first ck_s edge after 3 ns. With the extracted buffer at ss that edge moved to the next cycle between codes -13 and -12, and the reading jumped by 28.8 ps, because the first cycle still sat 25 ps off its settled duty (-71.1 against -46.0 ps at code -13 in a scratch run to 10 ns). A walk at +0.1 UI input stopped among the unsettled readings and left 0.0308 UI. The rxclk and clkbuf benches now read from 4 ns, where the cycles agree within 0.5 ps.

Clock lost at the top codes at ss and sf
   In the first drawn buffer each sign's whole bank of 31 units loaded one starved node (n2 and n5). In the clkbuf bench the extracted buffer lost the clock at code +31 at ss and sf, and in the rxclk bench at ss from code +28 up (+339 ps at code +27). With the whole first bank on n2, n2 swung only between 0.32 and 1.74 V through the degenerated nfet, and the stages after it lost the edge. The schematic at ss already read +204 ps at code +31 in the clkbuf bench. In scratch copies of the ss deck the clock still stopped with the wire on n2 and n5 halved, and ran (+291 ps) only with none at all, and half of that wire was the fringe of the cap fingers themselves, so no placement could bring the clock back. At sf the same buffer started at +72 ps at code 0 and reached only -6.5 ps at code -31. The fix is a change of the corrector: each sign's bank is split over two starved nodes, bit k above 0 putting 2^(k-1) units on each and bit 0 on the first, so no node carries more than 16 units (the entries below).

Two nodes of one sign in a row
   The first split, on the schematic, placed both positive nodes one after the other (s1, a low-threshold inverter, s2) and then both negative ones. On the schematic at ss the clock stopped at code +31: s2 fell only to 0.33 V, because the weak inverter that drove its starved stage followed the slow ramp of s1. With a restoring inverter and a driver between the two nodes, s2 reached 0.09 V, but the pulse after the next low-threshold inverter had shrunk to 100 ps and the clock was lost two stages later. Every starved node delays its falling edge even at code 0, so two nodes of one sign in a row take two such delays out of the same half period as well as the code's. The nodes now alternate between the signs (s1 and s3 positive, s2 and s4 negative), each followed by a low-threshold and a restoring inverter, so that a node of the other sign gives its code-0 delay back between the two. On the schematic at ss that read +167 ps at code +31 and -137 ps at code -31, with no node ramping for more than 269 ps (90 to 10%).

A weaker starved pull-up (not adopted)
   With at most 16 units on a node, 2 um starved pfets in place of 4 um cut the range at ff on the schematic from 120 to 82 ps, because the loads then slow the rising edge too and take back part of the falling edge's delay. The pfets stay at 4 um.

Ramps at ss after extraction
   With 0.45 um units and 1.09 um resistors the extracted buffer in the clkbuf bench at ss (a fresh transient a code) ramped for up to 334 ps (s4 at code -31, 90 to 10%), 67% of half a period, and stepped by up to 9.98 ps (code +30 to +31). The 6 fF of wire on each starved node added about 60 ps to those ramps. Resistors of 0.8 um with 0.5 um units carry more current for the same range, which brought the ramps to 318 ps (64%) and the largest step to 8.41 ps, with 112.8 ps each way at ff, and that is the design. On the schematic with 6 fF added to each node, 3 um starved nfets on 0.7 um resistors ramped less (286 ps) but lost range at ff faster (100.4 ps), and a lower threshold after each node (1.26 um nfet) kept the ratio of the range at ff to the ramp at ss within 1%, so neither was adopted. The ramps stay a little over the 60% of half a period that the plan names.

Slow turn-off of the units
   Each bit's line now reaches both nodes of its sign, about 25 fF of wire. In the rxclk bench at ss, which changes the code inside one transient, the extracted buffer read steps from -3.2 to +11.4 ps, alternating between neighbouring codes, while the clkbuf bench's fresh transients read 4.9 to 8.4 ps. The minimum pull-ups of bits 0 and 1 took about 1.6 ns to lift their line (byp2_0 at 1.35 V 1.1 ns after the change). They are now 1.68 um for bits 0 to 2 and 3.2 um for bits 3 and 4, with pull-downs of at least 0.84 um, and byp2_0 reaches 90% of the rail 0.6 ns after the code changes, the select gates' delay included. That left steps of -3.6 and +14.7 ps at a few codes, because the longer chain carries the edges that ck_s shows about a nanosecond after they left the starved nodes, and 1.5 ns after a change the bench still read a cycle that had passed the nodes while they switched (the cycle 1.55 ns after a change of bit 0 alone at code -30 read -162.7 ps against -153.7 ps settled). The bench now settles 2.5 ns where at most two bits change and 3 ns otherwise, and its full sweep at ss on the extracted buffer steps forward at every code, by 5.03 to 7.01 ps. That lengthens the simulated time of each code from 3.4 to 4.4 ns where at most two bits change, and from 4.4 to 4.9 ns otherwise.

Wire on the output split
   In the first drawn buffer n7, where the two output paths parted, and t1, the far node of the transmission gate, ran through the channels and carried 8.4 and 7.6 fF. At sf that added about 29 ps of duty at code 0 and took 65 ps of the negative reach. The split node (now n9) runs on a met1 strap on the gap's centre line, t1 on one 0.45 um above it, crossing n9 without a contact, and u1 on one 0.45 um below. They now carry 2.0, 1.8 and 1.4 fF, and the extracted buffer starts at +49.6 ps at code 0 at sf against +72.1 ps before.

Slicers, reference ladder and deserialiser
------------------------------------------

Latch hysteresis
   A NAND SR latch driven straight from the StrongARM nodes gave -7.7 mV of offset, because the load on those nodes followed the latch state. Inverters now buffer the StrongARM outputs, and the offset fell to 0.3 mV.

Output glitch
   Output pull-ups gated straight from the StrongARM nodes would glitch q, because both nodes dip to about 1.13 V before a decision. The pull-ups are driven from the twice-buffered set and reset.

Ladder resistors in parallel
   ``mult=2`` on ``res_high_po_0p35`` did not halve the resistance, so taps came out 39.1 mV apart. Each half unit is two resistors.

Slow flops
   Minimum clocked-inverter flops had 350 ps clock-to-q at tt, which left the 1 GHz divider marginal at ss. Transmission-gate flops with local clock buffers replaced them.

Slicer memory
   A wider input pair with minimum precharge devices failed to toggle on a +-10 mV alternating input at ss. The internal precharge devices are 1 um.

Low-threshold input pair
   A low-threshold pair met 300 ps at 0.75 V common mode, but its mismatch sigma was 9.3 mV, leaving 1.1 mV to the 30 mV limit. The standard 12/0.15 pair stays.

Slow ladder switches
   0.5/0.3 um tap switches left vref about 40 mV low at tap 15 at sf after 1 us. They are now 1 um nfet and 2 um pfet at minimum length.

Ladder read before it settled
   At ss with both supplies at 1.71 V and -20 C, a crossing that the locked corners do not hold, the ladder bench read steps of 34.5 to 42.1 mV where its other runs at 1.71 V read 37.8 to 38.2 mV, and tap 10 came out 7.8 mV low. The tap switches near mid-rail are barely on there, so vref was still moving when the bench read it, 20 ns before the next code and 1 us after the change. A scratch copy of the deck holding codes 8 to 11 for 16 us each put tap 10 7.3 mV short of its level after 1 us, 0.96 mV after 4 us and 0.11 mV after 8 us. The tap is a register setting written before training, so the cell is unchanged. The bench now holds each code for 8 us, which reads every step at that crossing within 0.12 mV of 38 mV, and prints how far vref still had to go 1 us after a change (``settle_1us_mv``).

Control-language traps
   Vectors from an earlier plot are lost after ``reset``, so the ladder sweep is one transient. The symmetric keeper latch parks at mid-rail in the operating point and draws current, so the ladder is metered on its own supply.

Deserialiser race at ss and -20 C
   At ss with both supplies at 1.71 V, -20 C and passives high, a crossing that the locked corners do not hold, the lane of cc359ce lost 2 of 127 rising-path bits as the lane bench runs it, and 36 when the same deck ran at a 5 ps step with ngspice's default tolerance, while every slicer decision was right (``signoff sim signoff/crossed.toml lane --corner ss_cold``). The rising slicer's output went straight into a 1:2 stage clocked by c5b, which a divider flop made from c5a on the falling ck_s edge. That flop pulled its output up through two pfets in series, whose threshold rises in the cold, and it raised c5b 670 to 840 ps after the falling edge with a 325 ps edge, so c5b rose 170 to 340 ps after the next ck_s rise, just where the rising slicer's output changes (185 to 273 ps after it). At the locked ss corner c5b rose 387 to 394 ps after the falling edge and the lane carried both paths. The lane's 20 ps step had hidden 34 of the 36 errors. The old circuit in the new ``rx_capture`` deck, with the buffer's duty left untrimmed, read 124.4 ps of setup for the c5b flop at ss_cold and 229.3 ps at tt, and with the duty trimmed at the source c5b never toggled at ss_cold.

   The capture instant now no longer rides on a divider's delay. The rising slicer's output is retimed on ckb_s by a flop of its own, half a period after it settles, so both streams change just after a ckb_s edge. One divider of ck_s (c5) takes both 1:2 stages on c5 and its inverse, half a period after the streams change, and its delay tracks the retiming flop's over corners. The divider flop has one output pull-up in place of the series pair, and its reset holds the slave node through a pfet. A first version without anything on the falling slicer's path held every capture at least 201.8 ps clear at every corner and crossing, but the falling stream's hold at its first 1:2 flop was only 181.6 ps at ss_cold, because the falling slicer settles sooner than the retiming flop. Two inverters now delay that stream, which brings the hold there to 264 ps. Each sampling clock carries one flop input, 1.4 fF of charge on a rising edge at tt, against 4.1 fF on ck_s alone before. Every capture is now at least 201.8 ps clear at the five corners and the four crossings on a 5 ps step (own row ``rx_capture_margin``), and the lane carries both paths with no error at ss_cold at the bench's step and at 5 ps.

Lane bench
----------

Code schedule one window early
   The clock-path probe first switched each deskew code one window before the window in which it was measured, so code 0 was never measured settled. Found by reading the generated deck. The schedule now starts at the end of the quiet start.

Every node saved
   Without a ``save`` line ngspice keeps every node of the lane, over 3 GB, and slows down. The lane and probe decks save only the vectors they write.

Five-picosecond steps
   A 5 ps maximum step forced over 30,000 time points on the 169 ns lane. The step limit is 20 ps, and ngspice's truncation control still takes short steps on every edge.

Eye height against a clean run
   At tt and fs the lane compared 254 bits with no error and measured a 0.86 to 0.91 UI opening, yet the eye height read about minus the full swing. The lane bench finds the first bit's arrival at the slicer input by correlating bit-centre samples with the sent bits, and it formed the signs as 2 * bits - 1 on uint8 bits, where 0 wraps to 255. The search then settled up to 4 UI off and the height matched samples to the wrong bits. The signs are now formed on integers, with a test on uint8 bits. Re-analysed offline with the corrected code, the tt record gives 1605 mV.

Default linear solver
   In a 40 ns slice of the typical lane ngspice's default Sparse 1.3 solver spent 66 of 180 seconds factoring and solving. With ``.option klu`` the slice took 115 CPU seconds instead of 190, and the whole 320-bit lane 548, where the slice's ratio puts Sparse at about 900, with every figure of the record unchanged (0 and 0 errors, 0.9145 UI, 1605 mV, 5.981 pJ/bit over the old window, sampling duty +0.0206 UI). Both the lane and the probe deck now use KLU.

Probe phase from edges that crossed a code change
   The probe averaged every ck_s rise from 1.5 ns after each code change, but the clock path takes 1.3 to 3.8 ns, so the first one or two edges had entered the line under the previous code. At tt the code-0 window read 1688 ps against a settled 1628 ps, and at sf the code-128 window averaged phases of 482 and 56 ps, which straddle a whole UI, to 162 ps. The windows are now 6 ns long, the phase comes from the rises in the last 2.2 ns of each window with a circular mean, and the bench stops if those rises do not run at 1 GHz or spread by more than 10 ps. The stored probe records of tt, ff, sf and fs gave the same chosen codes when re-analysed, because the middle codes were already settled.

Energy over part of a pattern
   The energy window was the last 60 UI of the run, which held 27 or 28 transitions depending on the lead-in, against 64 in 127 bits of PRBS7. With the lead-in cut from 40 to 24 bits the typical figure moved from 5.98 to 6.04 pJ/bit for that reason alone. The window is now one whole repetition of 127 UI, which gives 6.49 pJ/bit at tt.

Probe clock unlike the forwarded clock
   The probe drove the clock pad from a bench source with 60 ps edges through 50 ohm, while the lane receives the clock lane's own serialiser, mux and driver. At tt the received clock rose in 114 ps (20 to 80%) with a 500 ps high time in the probe and in 147 ps with 492 ps in the lane, and the sampling clock's duty error at duty code 0 read +0.046 to +0.050 UI at codes 96 and 128 in the probe against +0.015 UI at code 119 in the lane. The probe is gone now that the lane takes its codes from training on the model. The model's clock run has the same bench source, and what that did to the trained duty code is under Model (Duty trimmed against a bench clock).

Newton iterations at ff
   The ff lane costs about a third more CPU time than tt, because ngspice needs 5.7 Newton iterations a time point there against 4.2 at tt (40 ns slices, 3308 and 3038 time points). A 10 ps step limit (4917 points, 20215 iterations), a 40 ps limit (2908 points, 21938 iterations) and Gear integration (3755 points, 19701 iterations) each cost more than the 20 ps limit with the trapezoidal rule. A copy with the pad clamps left out still took 18388 iterations against 18947, so the pads are not the cause. Not mended.

Sampling clocks late at the lane's step
   The lane reads each slicer's sampling offset from its eye centre, which ``model_sampling`` compares with the model. In the first 30 ns of the lane deck at tt (``signoff sim signoff/haskew.toml lane_step --corner tt`` on 57bb888, codes 104 and 41), ck_s crossed 27.0 ps late on average (30.5 at most) at the lane's 20 ps step with reltol 3e-3 against a 2 ps step with the default reltol, and ckb_s 27.5 ps, while the clock pad and the slicer input moved by 3.2 and 2.8 ps. At ss (codes 129 and 37) ck_s came 26.8 ps late on average and 34.5 at most, and the pad and the slicer input 2.1 and 2.3 ps. The sampling clocks pass about 70 inverters after the pad, and each loses about 0.4 ps at the coarse step. The offset is now taken in two parts: ck_s and ckb_s less the clock pad from the lane's own clock path, cut from its netlist and run for 11 ns at a 2 ps step with the default reltol (within 0.4 ps of a 1 ps step at tt and ss), and the pad less the eye centre from the lane, where the pad and the slicer input move together. A 5 ps step came within 2.2 ps at twice the CPU of the 20 ps step in the same 30 ns. At tt the lane bench now reads each slicer 0.0053 and 0.0060 UI from its eye centre, against 0.0527 and 0.0564 UI from the lane's own sampling clocks, and ``model_sampling`` 0.0186 UI (``signoff sim`` at tt on 57bb888, Lane time step in the datasheet).

Model sampling still open at ss and fs
   With the sampling clocks timed on the cut deck, ``model_sampling`` read 0.0186 UI at tt, 0.0541 at ss and 0.0506 at fs (``signoff sim signoff/haskew.toml lane --corner X`` on 57bb888, a596c26 and 3b4ab7b), against 0.069, 0.100 and 0.112 UI in the CI run on 3ce2574. At ss the lane samples 0.049 and 0.057 UI late of its eye centres and the model predicts -0.002 and +0.003 UI, and at fs 0.029 and 0.042 UI against -0.010 and -0.009 UI. The lane's time step no longer accounts for this, so the model's prediction is what is left to mend. The model's clock deck runs at 10 ps, which put ck_s 7.5 to 8.2 ps late in the lane's time-step slices, and that deck was not compared with a finer step here. Open.

Clock path deck read before the line filled
   In the CI run on e18ef68 the lane bench at ss stopped with "v(ck_s) rises 11.4 ps off its mean phase". The clock path deck cut from the lane read ck_s from 7 to 11 ns, which held on the tapped line, but through the switched-load line at deskew code 129 the first ck_s rise leaves 7.46 ns after the start and comes 15 ps early, while the later rises hold within 0.8 ps. The deck now runs for 15 ns and reads from 11 ns on.

Time points after the sources' breakpoints
   The lane deck took about 75 time points a nanosecond against the 50 that its 20 ps step gives. ngspice cuts its step to a tenth after every breakpoint of an independent source and regrows it by doubling, and the clock, the eight data words and both neighbours each set two breakpoints an edge. At tt the neighbours' edges began 3.4 ps after the clock's edge corners, and 206 of the 1088 breakpoint gaps in a 40 ns slice were 2 to 5 ps. ``.option minbreak`` at 5 ps, 10 ps, 50 ps and 1 ns changed nothing (3146 time points each). The clock, the words and the neighbours are now behavioural sources with the same corners through the same resistors, which set no breakpoints, so the lane takes about a third fewer time points (12943 to 9200 at tt) with the same trained codes, no error and the eye, energy and sampling offsets within a few tenths of a percent. A behavioural ``pwl`` keeps ramping past its last point, and a reset written that way rose to 300 V in a scratch slice and stopped the word clock, so each behavioural source holds its last level to 1 s and the resets stay ordinary sources. Against the same deck at 5 ps, the pad less the falling eye centre at ff moved from 0.50 to 1.73 ps off, inside the 2 ps that the lane's reference allows. A looser reltol of 5e-3 saved 17.5% more time points and put the pad 0.8 ps off, so it was not kept.

Lane halves
   The lane ran as two halves side by side, the second starting 128 bits into the stream with its own lead-in, so that the longest lane bench (ff) no longer ended last in a CI run. Each half simulated its own start, the first transmitted bit's 12.45 ns and the 24 bits of lead-in, and the first ran one word past the seam, so the halves held 408 bit times against 323 for one run, a quarter more CPU time. Since the clock path decks were split and the other benches shortened, the lane bench is no longer the longest part of a CI run, and the lane runs as one transient again. At fs (``signoff sim signoff/haskew.toml lane --corner fs`` on the working tree that became 1ca5cd0, schematic) the lane took 419 CPU s and the whole bench 802, against 513 and 969 in the CI run on 174efd7, with the same trained codes, the eye 0.8961 UI wide against 0.8953, the energy 6.807 pJ/bit against 6.809 and ``model_sampling_ui`` 0.0096 against 0.0092. At ff the lane took 538 CPU s and the bench 991 (709 and 1238), with 7.439 pJ/bit (7.437) and 0.0053 UI (0.0042). Both corners compared 254 bits with no error on either path. The bench took 826 s of wall time at ff beside up to nine other ngspice runs.

Measurement code
----------------

Exactly two repetitions
   A record of exactly 254 bits has 253 inner bit boundaries, so the edge where the pattern wraps has no partner one repetition later. The duty estimator allows one unpaired pattern position.

Trimmed eye record
   The eye measurement first wanted the waveform to cover every bit slot, and the lane bench cuts it to the compared window. It now needs only every eye-centre sample inside the record.

One-bit slip between paths
   A one-bit slip on one slicer path gives the same stream as the other interleave order, so it can't be seen. The path test uses a two-bit slip.

No CPU time from the rxclk deck's log
   The rxclk bench is a deck with a post script, so the script can't time the ngspice process, and the deck's log holds no CPU time. ngspice's ``rusage all`` on this build prints no CPU figure, and its "Total analysis time" read 2.65 s against 2.28 CPU s of the process on a test deck, so it follows the wall clock. A ``shell`` line in the control section can't name the ngspice process either, because the control language takes every ``$`` for one of its own variables and strips the quotes. The rxclk and deskew decks now run ``benches/cpu_seconds.py`` from a ``shell`` line, which reads the CPU time of the ngspice process that started it from ``/proc``, and every deck bench does the same.

Logic
-----

All of these were seen in the logic testbench (Verilator) or the reset test (Icarus), on synthetic link tables.

Alignment before the transmitter's alignment phase
   The receive lanes finished training in about 15,000 words and went to look for the alignment word while the transmitter still sent PRBS7 for its 40,000 training words, so the alignment time-out expired. The receiver now stays in training until 32 words before the end of ``train_words``, counted on its own core clock.

Last data words lost at idle
   The transmitter stopped the forwarded clock in the first idle cycle, while its last three data words were still in the serialiser and the receive FIFO, and those words came out wrong on every lane. The clock now runs on for 16 words after idle is entered.

One missed edge ended the link
   With four codes of search in a window, edge noise and the drift of a window together sometimes put an edge just outside the search, and the lane reported ``no_eye`` and took the link down. A miss now returns the deskew code to where the window found it and searches within 12 codes in the next window. A first version re-centred on the edges found so far, which left one lane 0.045 UI off centre for a period.

Hop windows longer than 1000 words
   A measurement costs about 38 words (12 to let the code reach the core through the FIFO, one to seed, 20 to count, and the moves). After a hop, four separate edge searches within 12 codes took 22 measurements and about 1,070 words with the hop, and the window time-out expired. The windows were first lengthened to 1500 words. The searches now go by pairs of one kind, and the second edge of a pair reads back the codes that the first one measured, so a hop window takes about 15 measurements and the windows are 1000 words again. That store of 32 codes a lane took 505 of the engine's cells (make module-cells), so it was dropped again once the windows grew to 1300 words to hold the hop at ff, and the worst window of the logic bench (``hop_at_ff``) is done after 1032 words of the 1281 that its engines have.

Duty loop case that could not tell
   With a 1 ps corrector step and eye edges of 8 ps sigma, the difference of the centres read mostly noise. Most lanes saw a single duty code read zero, and lanes that passed through zero without a zero reading kept the zero-run registers of reset, so the case could not tell settling in the middle from stopping at the first zero. The case now uses edges of 0.5 ps sigma and an eye whose width sits half a deskew step past a whole number of steps, so that about 3.5 corrector codes read zero.

Constructs Icarus rejects
   Icarus 13 refused an enum assigned from a conditional expression and a variable index into a two-dimensional packed port inside a concatenation. Both were rewritten, with ``if`` statements and a local copy of the lane's edges.

Drift runner over its CPU budget (open)
   Four sweeps of one corner, 500 and 144 windows of 1200 words with 16 lanes, took 95 CPU seconds with the Verilator build, against about 60 in the plan. Leaving the unused half of each die out of the testbench cut a run by a third, and building the model code at -O1 instead of Verilator's -Os ran 18% faster at no cost in build time. With periods of 1100 words the call took 77 CPU seconds in one run and 62 in the last, about 39 of them in the build. Not mended further.

Checker counts over held words
   The first run of the case ``retrain_after_window_timeout`` found 32 checker counts that differed from the flips injected. Once the receiver was turned off after the window time-out, its FIFOs stopped while every engine was still measuring, so the checkers counted held words that are no PRBS7. The logic drops those counts, because the train request restarts each engine and a checker start ends any count still running. The testbench now compares no count over words that a stopped FIFO held.

A missed search after a hop went back before the hop
   Found by reading the engine while adding ``edge_lost``, not by a case. A window whose search missed an edge after a hop put the deskew code back where the window had started, one UI from the hop's target, while the bit offset kept the hop's one-bit slip, so every word after that window would have been one bit off. The window now takes the hop's target as its start once the hop is made. The realignment at each window's end would also have put the offset right and counted a slip. No logic bench case drives a miss after a hop.

CI time
-------

CI over its two hours
   The CI run on 137792f spent 97 minutes in the spec check and had not finished its planted faults after two hours. On this machine the ngspice decks take about three times the CPU time of the earlier one, the spec check's benches add up to about 750 CPU minutes (the sum of the CPU seconds that each bench prints, estimated for the rxclk runs) on 8 cores, and sign-off gives each planted fault's rerun only its share of the cores (8 divided by the three faults of ``signoff/haskew.toml``, so two). The clock buffer fault reran the model bench at all five corners on those two, three rounds of a model run that did its decks one after another. The changes were these. The rxclk bench runs a walk in one transient and reads each code after 2.5 ns of settling instead of a fresh 5.9 ns transient (Code swept too fast), with KLU. The model's clock deck, its drift deck and its other decks run side by side. The lane bench leaves out the drift deck, which its training does not use. Each circuit fault aims at an own row that holds its locked row at the one corner where the fault shows (``centre_drift_sf``, ``deskew_segment_steps_tt``), so its rerun is one run. ``make test`` runs the unit tests and the drawn buffer's sign-off beside the slice's. The deskew bench, the largest single cost, is unchanged (Slow settling after a code change).

CI over the hour
   The CI run on 3ce2574 took 98.5 minutes on the slower 8-core machine against the plan's first bar of 60. The benches now run their decks one at a time, the lane and the deskew bench each run as two halves side by side, the clock lane is its mux, and the swapped-supply rows run only the exchanged split. The total stays near 700 CPU minutes, because the tapped deskew line costs 2770 to 3250 CPU s a corner in its own bench and about a third of each lane and clock deck, and the rxclk bench's 64 runs grew with the split corrector's longer settling. The deskew bench's halves could start only 33.5 minutes in, after the lane and the locked rxclk rows, and the model benches, whose rows come after the deskew rows, ran last. A deskew line that is cheap to simulate is the remaining large cut, and the switched-load line is not that line (Switched-load line left out for its simulation cost).

   The CI that landed f9ecc5a (block decks shared between the lane and model benches, the deskew bench at a 3.25 ns word) took 71.4 minutes on the slower machine, still over 60. The same commit took 26.9 minutes in a fresh-clone CI on a faster 8-core machine, a factor of 2.65. There the rxclk runs at 5 ps a step took 3122 s of summed wall time, the eleven Verilator builds about 390 CPU s, and the lane and deskew benches put up to thirteen ngspice runs on the 8 cores, which costs CPU time as well as wall time. The fixes are in the README's CPU time section: rxclk at 10 ps with stops that can't be stepped over, one shared Verilator build, fewer DC points in the noise deck, and a deskew bench of four parts that runs its second part only on a free core. A first try that also held the lane's second half back for a free core made the ff lane the last bench to end (25.1 minutes, 319a2da), so the lane's halves start together again. The CI run on e0348ab took 21.1 minutes on the faster machine, about 56 on the slower one by the factor of f9ecc5a, with the rows, corners and planted faults unchanged. By the plan's reference, the tt deskew deck of e2defa4 (889 CPU s here alone, 905 beside eleven other runs, against about 3900 there), it stands for 91 minutes. A second run, on 953b1e7, took 22.7 minutes (60 and 98 by the two factors), so the hour is not shown until a CI on the slower machine reads it (open).

Clock deck windows a whole insertion long
   The model's clock deck waited 7.8 ns after every deskew change, a whole insertion of the switched-load line at ss, before it read one ck_s rise, so its 26 windows took 205.2 ns at 3 ps a step. It took 872 to 993 CPU s a corner in the CI run on e18ef68 (``cpu_clock_s``), in the lane and the model bench at every corner and again under the planted fault. The deck now reads the clock path in parts, the line as a sum over its stages, and its windows after a deskew change are 2.5 ns long (Statistical model, What it takes from transistors). Its windows now take 93.5 ns, and it took 375 to 478 CPU s a corner in the model bench and 435 at tt in the lane bench, with the link tables within 0.88 ps of delay and 0.82 ps of duty of the earlier deck's at every corner (Statistical model, Clock deck read in parts).

Block decks shared through a store
   The lane and model benches shared their block decks at a corner, and the lane, model and logic benches a Verilator build, through a store under a lock in ``build``. Benches share no results and keep no cache, so the store is gone. Each bench runs its own decks in its own run folder, and ``make tb`` builds the testbench from source before the unit tests and sign-off, as ``make netlists`` does the cells. The model bench at sf now runs its own block decks in 496 CPU s of its 558 (``signoff sim signoff/haskew.toml model --corner sf`` on 9111fdc), on a machine where its clock deck took 302 CPU s against 116 to 125 in the CI run on e0348ab. That run read 57 to 97 CPU s for the whole model bench while it copied the decks. ``make tb`` took 39 CPU s.

CI over the faster kind's bar
   The fresh-clone CI runs on 6f3766b and a50fd9c took 39.5 and 39.0 minutes on this 8-core machine, with the model benches' clock decks beside their other decks and the switched-load line in every bench. The tt deskew bench of e2defa4, the plan's reference deck, took 1272 CPU s here alone against about 900 on the faster kind and 3900 on the slower, which puts the run at about 28 minutes on the faster kind against 25, and about 120 on the slower against 60. The spec check was CPU-bound (about 16,000 CPU s on 8 cores in 33.8 minutes on 6f3766b), so ordering the benches differently can't bring it under. The remaining cost lies in the lane's transistor halves, the ten clock decks that the lane and model benches each run for themselves, the deskew bench and the 64 rxclk runs. No further cut was made after that run. A later fresh-clone run on 174efd7, with the same code but for a unit test, took 28.4 minutes with the same figures and about 28% less CPU time in every bench, about 20 minutes on the faster kind by the same factor, so the machine's own speed moves the result across the bar.

   The fresh-clone CI run on f49973b, after the changes to the model's clock path, the lane's single run and the noise deck's load, took 25.9 minutes (1556 s), with about 10,100 CPU s in the spec check, 95% of its 8 cores. The reference deck, run alone here just before it, took 845.5 CPU s, so the machine was faster that day than the faster kind's 900, and the run stands for about 27.6 minutes there, still over 25, and about 120 minutes on the slower kind. The largest costs left are the lane runs, the ten clock and line decks and the deskew bench, each held by a step test or a settling time that a shorter run would break.

   The fresh-clone CI run on bd81a69 took 21.0 minutes (1257 s): 1095 s for the spec check, with about 8,500 CPU s, and 127 s for the planted faults. Four changes made the difference: the clock decks' operating point held at ff, so that the clock starts after 1 ns in place of 9 (Clock deck's operating point at ff, above), duty changes settled 2.5 ns, the line deck at 5 ps, and the lane started from a reset at 2 ns with 8 bits of lead-in; the model's block decks and drift sweeps also run side by side while cores are free, which shortened the fault phase. The reference deck, run alone just before it, took 809.2 CPU s, so the run stands for about 23.3 minutes on the faster kind, within its bar of 25, and about 100 minutes on the slower kind, still over its 60.

CI over the plan's CPU budget
   The flow joins CI next, so everything else must fit in 100 CPU minutes and 18 minutes of wall time on the faster kind. The fresh-clone CI run on b42621d took 129.7 CPU minutes and 18.7 minutes here, with the reference deck at 752.8 CPU s, about 138 CPU minutes and 19.9 minutes on the faster kind (README, CPU time). The lane bench came within its line after its sources stopped setting breakpoints, and the rxclk and deskew benches lost about a fifth and a tenth of their CPU time, but the receive path's capture deck added 12.3 CPU minutes. These attempts on the model bench's decks were made and not kept, each on scratch copies at one or two corners: The rxclk bench then moved to the real clock path, with the forwarded clock lane, the channel and the deskew line, so that its duty rows see the path's own duty, and its 66 runs rose from 1302 to 7599 CPU s, which took the fresh-clone CI run on fb66bd7 to 275.9 CPU minutes and 37.8 minutes here. About 29 CPU s of each run is ngspice expanding the kit's device subcircuits, which grows with the square of the device count, and no cut of the bench's own was made beyond a 10 ps step with reltol 3e-3 (15 ps moved the pair's duty by up to 0.9 ps).

   - The lane's clock path deck at 2.5 and 3 ps with the default reltol put ck_s 2.0 and 2.4 ps off a 1 ps step at tt (1.2 at 2 ps), over the 2 ps that the lane's reference allows, and 3 ps with reltol 3e-3 and Gear at 3 and 5 ps were worse.
   - The drift deck at 5 ps moved the per-kelvin drift coefficient by 17% at ss and 1.2% at sf, where the corner's own end still comes from the clock deck at 3 ps, so the step error does not cancel, and ``centre_drift`` at sf rose from 0.0468 to 0.0472 UI.
   - The line deck at 7 and 10 ps came within 1.10 and 0.51 ps of a 3 ps run (0.29 at 5 ps) and trained to the same codes, but ``centre_drift`` at tt rose from 0.0419 to 0.0426 and 0.0436 UI, with that row 0.0008 UI from its limit at ss.
   - The clock deck's first window can't start earlier: at ss its first ck_s rise comes at 8.57 ns, 15 ps off, and the second at 9.56 ns, 0.5 ps off.
   - The testbench built at -O2 took 55 CPU s for the tt drift sweeps against 59 at -O1, within the machine's load noise, and cutting the lane's flush would save about 1%.

   The model bench, the rxclk runs, the deskew bench and the capture deck stand 9.0, 7.5, 4.5 and 13.1 CPU minutes over their lines on the faster kind, and the smaller benches and the faults within theirs but for the capture deck (open).

CI past two hours on the rxclk bench
   The CI run of 7260691 had not finished after CI's 120 minutes, and the fresh-clone run of c7f060b took 103.5 minutes and 759.3 CPU minutes here, 29,247 CPU s of them in the rxclk bench's 66 runs. The bench ran the whole clock path, about 1,100 transistors, in one transient at a 5 ps step with no device bypass, and every corrector code that a run read cost 19 CPU s, with about 110 CPU s a run before its first code, some 30 of them in ngspice's expansion of the kit's device subcircuits, which grows with the square of the device count. Only the corrector changes from code to code, so the periodic clock upstream of it was simulated again for every code. On this machine the plan's reference deck took 2,598 CPU s with other runs beside it, against about 850 on the faster kind.

   Fix: the bench (``haskew.rxclk``) runs the path as three decks in turn, each fed with one steady period of the node where the one before it ends, repeated every nanosecond by a behavioural source, and each period must repeat the one before it within 0.05 ps or the run fails: the pad deck (ck1g to the receive pad, with the clock receiver and its spine as the pad's load), the line deck (the clock receiver and the deskew line at code 128) and the corrector deck (the line's last pair and stage, the buffer, the slicers and the clock flops). The 66 runs printed 7,904 CPU s in ``signoff sim signoff/haskew.toml rxclk -j 5`` on the working tree, 3.7 times less.

   The runs by hand below, at sf with +0.1 UI at the pad, ran ngspice without the .spiceinit that sign-off gives its runs (``ngbehavior=hsa``, among others), so their figures compare the decks with each other and differ from sign-off's by a few tenths of a picosecond. The first split fed the corrector deck at x32, the input of the line's last stage, from a line deck that held a 7 fF capacitor for the corrector's input. At sf with +0.1 UI at the pad, code -31 read 15.29, 14.63 and 14.23 ps with 0, 7 and 14 fF there, because x32 carries the kick of the last stage's gate to drain capacitance from ck_d, and that kick was recorded under the stand-in load and replayed against the real one. With the last pair and stage in the corrector deck as well and x31 replayed, the three loads read 14.80 ps each. A 20 fF load in place of the 5 fF that stands for the first pair on the deskew head's output in the pad deck read the same, to 0.001 ps.

   The pad deck first trimmed ck1g at 5 ps a step. At sf with +0.1 UI the 552.444 ps of high time that it gave ck1g put 550.00 ps on the pad at 5 ps, and 550.07 to 550.08 ps at 2.5 ps, in the pad deck with ck1g held from the start and in one transient of the whole path alike; and the old deck's two trims read the first period after each change, which passes it on 1.1 times over at ss. The pad deck now runs at 2.5 ps, reads the second period after each of its three changes and lands within 0.01 ps of the wanted high time. Against the whole path in one transient at 2.5 ps, from the ck1g that the pad deck finds at 2.5 ps (``make rxclk-steps`` on e33c7fa), the bench read within 0.04 ps at ss codes +28 to +31 and 0.150 ps low at sf code -31 (14.649 against 14.799 ps, 0.0293 against 0.0296 UI), and within 0.08 and 0.23 ps over every code that both runs read; the reference's two runs took 3,598 CPU s, the bench's 429.

OpenROAD flow
-------------

These were seen in the stock OpenROAD flow on sky130hd (``python3 -m haskew.flow``).

No clock period for ABC
   The flow takes ABC's delay target from the first ``-period`` in the SDC with a text pattern, which found the Tcl variable ``$core_period`` and left the target empty, so ABC mapped without one. The period is now given as ``ABC_CLOCK_PERIOD_IN_PS`` (4000, the gearbox and word clocks) in ``flow/config.mk``.

Slow synthesis
   Flat, with the flow's speed script, Yosys was still in ABC 9 minutes after the start, and flat with the area script it had not finished after 11 minutes. The SAT-based sharing pass and the full-adder extraction each took minutes on the flat design. Synthesis now keeps the hierarchy, maps with the area script and makes no full-adder extraction, and took 11.2 minutes and 660 CPU seconds. Yosys's SystemVerilog reader gives each lane's instance a module of its own, so the 16 copies of ``hs_train`` are still mapped one by one.

Logic too large for the flow (open)
   ``hs_ctrl`` came out of synthesis with 186,999 cells and 1.21 mm2 of cell area, 143,981 cells of them in the 16 ``hs_train`` instances (about 9,000 a lane), against a few thousand cells for which the flow's 30 CPU minutes were planned. At 45% utilisation the core is 2.69 mm2. The one run under ``signoff sim`` was stopped in the floorplan 22 minutes after its start, so the flow has no slack or routing figure yet. The engine now picks its runs as the sweep passes them, takes the hop length's product by shift and add, keeps no store of measured codes, and moves only the next edge's prediction after each edge found. Synthesised alone by ``make module-cells`` (Yosys with abc on the tt library, which counted 6,261 cells for the engine before, where the flow's synthesis gave about 9,000), it maps to 3,195 cells, against the plan's engine of about 1,700 flow cells with one add or shift a core cycle on registered operands. Most of what is left is the hold and select logic of its flops, so the next cut is a shared datapath, which is not designed. The receive lane is now one module, ``hs_rx_lane``, with its part of the sequencing, and a scratch run of the stock flow on it alone took it through the flow by hand (a copy of ``flow/config.mk`` with ``hs_rx_lane`` as the design, its core clock at 8 ns and word clock at 4 ns, slow and fast corners, not committed). Synthesis gave 6,921 cells against the block's budget of 4,100. Clock tree synthesis ended with -6.49 ns of setup slack at the slow corner and global routing with -7.83 ns, the worst path 14.5 ns from the sweep's run registers through the compares that choose the falling run (``chosen_*`` in ``hs_train``), which take the best rising run of the same cycle. Detailed routing held 7 metal spacing violations from its 5th iteration to its 16th, where the run was stopped after 17 minutes of wall time and about 80 CPU minutes on 4 threads. The falling run is now chosen in the cycle after each sweep step, from registered runs, and the same scratch run to the clock tree, on the lane of 7710d51, then gave 6,559 cells and -0.81 ns of setup slack at the slow corner (168 s of wall time and 355 CPU s). That path runs from the alignment search to the lane's hold output, which the scratch constraints give 2 ns of external delay, and the worst inside the engine is -0.67 ns, from a rising run's start through the rising choice to ``ui_prev``. The FIFO's crossing into the core, held to one word clock period, met with 1.46 ns to spare. Routing was not run again. The block's cost in the first run is far over the flow's 45 CPU minutes for the whole logic.

Model
-----

A serialiser too costly for a step run
   The first data run carried the whole ``tx_ser`` in both the data lane and the forwarded clock lane, and cost 150 CPU seconds at ss for 87 ns, most of the model bench's budget. Its dividers and word flops do nothing that a step response needs. The run now drives the serialiser's retiming latches from bench sources and ties the clock lane's latches to 1 and 0 as the real serialiser does, and costs 11 CPU seconds. The reference ladder moved to the operating-point run for the same reason.

Neighbour responses cut at the victim's arrival
   The first cut of each neighbour's crosstalk step started at the victim's arrival, about 1.5 UI after the neighbour's own source edge, so the rising window held the start of the falling step. Superposed over the lane's pattern these drifted by some 20 mV a bit and the model eye closed. Each neighbour's window now starts one UI before its own source edge.

Aperture sweeps on one edge
   The first slicer run stepped from 100 mV below vref to 10 mV above it, then from 100 mV above to 10 mV below. Both sweeps find the aperture's early edge, so their difference was no aperture. The second sweep now steps from 10 mV below to 100 mV above, which finds the late edge.

Offset larger than the overdrive
   At ff the slicer's own offset is about 9 mV, so a 10 mV step about vref never won and the sweep found no change of decision. The ramp now runs first in a short run of its own, and the sweeps are centred on the offset it finds.

A swallowed clock edge after a jump of code
   Stepping the deskew code from 0 straight up to 136 moves the clock by more than a UI and swallows an edge, which left the next window with one ck_s edge. The code that follows the jump now gets a second window, and only the second is read.

A clock path biased as a whole for its noise
   A .noise run of the whole clock path with its input at the receiver's threshold leaves every stage after the first railed, so their noise never shows. Each stage now runs alone with its input at its own threshold and its next stage as load. The clock buffer still has no such point, because its DC transfer snaps through mid-rail, and it is left out of the random jitter.

Threshold sweeps under sign-off's compatibility mode
   Sign-off starts ngspice with the HSPICE compatibility mode, under which each DC point of the noise run cost about ten times what it costs in a plain run. A 2 mV sweep over the whole rail for each stage took 73 CPU seconds at ss and over 11 CPU minutes at ff, where it was stopped. Each stage's threshold is now found by a 10 mV sweep over the middle of the rail and a 0.25 mV sweep over 16 mV about its crossing, which took 12 CPU seconds at ss in the same mode. Later, to cut the lane bench's first minutes, the sweeps became 20 mV over the middle of the rail and 1 mV over 30 mV about the crossing, interpolated: on the CI run's decks of 319a2da at tt, ss and ff every threshold moved by at most 2 microvolts and every stage noise by at most 0.7% (ff, tap output), and the tt deck took 32 CPU s against 52.

Crosstalk cursors taken the wrong way round
   The first crosstalk sum took each neighbour's cursors from one bit sent after the cursor and six sent later still, where it should have taken one after and six before, so coupling that arrives two UI or more after a neighbour's edge was left out. At tt the margin moved from 0.930 to 0.928 UI when it was mended. The cursors now come from the same cursor function as the tests use, and a test places the coupling two UI late.

A link that never trained read as centred
   In the first run of the planted clock buffer fault at sf, no lane reached the data state in any of the four drift sweeps, because the alignment word was never found. The testbench takes no centre sample before data, so each sweep reported a worst centre error of 0.0000 UI over 0 samples, and ``centre_error_ui`` met its row while ``drift_failures`` read 20. The drift runner now returns the count of centre samples, and the model bench counts a sweep with none, or one whose drift stopped before its last step, as 0.5 UI from centre, the largest distance there is.

Duty trimmed against a bench clock
   The first lane runs with codes from training on the model left the sampling clock's duty error at -0.034 to -0.073 UI at tt, ff and fs. The link table took its duty error from the clock run, whose pad is driven by a bench source with 60 ps edges, while the lane's clock path receives the forwarded clock lane's own edges. The duty codes found and the lane's sampling-clock duty after trim (lane bench on 7e2050e, tt also on 151ce15 with the same figures) were these. At tt the model read +23.6 ps, the logic trimmed by -27.5 ps (duty code 38) and the lane read -0.034 UI, against +0.015 UI untrimmed in the earlier lane. At ff it read +13.5 ps, trimmed by -14.9 ps and the lane read -0.039 UI. At sf it read +87.7 ps, trimmed by -88.8 ps and the lane read +0.021 UI. At fs it read -31.0 ps, trimmed by +26.9 ps and the lane read -0.073 UI. Every lane still compared 254 bits without error, because the eyes are 0.86 UI or wider. The data run already carries the forwarded clock lane through the same pads, channel and clock receiver, and at fs its receiver output was high for 442.1 ps against 469.0 ps in the clock run. The model now saves that output in the data run and adds the difference of the two high times to the table's duty, with the sign of the path from the receiver to ck_s taken from their levels before the clock starts. This gives -6.5 ps at tt, -13.2 ps at ff, +2.4 ps at sf and -27.0 ps at fs. It assumes the rest of the path adds the same duty to either input, because the receiver's output edges are sharp in both runs. With the correction (lane bench on 5b9bc5f) the logic found duty codes 36 at tt, 1 at ff, 51 at sf and 14 at fs, and the lane's sampling clock read -0.016, +0.000, +0.021 and -0.016 UI after trim. The lane's duty after trim now differs from the model's own prediction (the table's duty plus the trim) by -7, -5, +9 and -6 ps at tt, ff, sf and fs, against -13, -18, +12 and -32 ps before. What is left is not explained yet. One candidate is the line's own duty, which the model takes at deskew code 128 while the lanes trained at codes 117 to 157. At sf the clock run reads 77 to 94 ps between codes 144 and 160 against 88 ps at code 128. This was not looked into further.

Clock deck readings scattered by the time step
   At 20 ps a step the clock deck's readings moved from one clock cycle to the next at a fixed code. At code 208 at tt, ten successive ck_s rises read phases of 119.2 to 122.6 ps and duty errors of 37.0 to 39.1 ps, turning device bypass off changed nothing, and at 10 ps they held within 0.02 ps (short decks of the clock path at tt, working tree). The 10 ps run took 54 CPU s against 59 for the same 16 ns at 20 ps. Its mean delay sat 12 ps below the 20 ps one and 8 ps above a 5 ps run, whose duty was 0.8 ps smaller. Both clock decks of the model now run at 10 ps. The lane deck still runs at 20 ps, so its clock path carries errors of this size, which the sampling row compares against.

Short settling after a code change in the clock deck
   The first clock deck with the codes rising settled 1.5 ns after a change of one or two code bits, as the rxclk bench does for its corrector codes. The deskew line and the corrector behind it take longer to follow a code. At 20 ps a step the ck_s edge that came 1.5 to 1.8 ns after such a change read up to 6 ps off the later ones (code 240), and in the earlier deck, which walked the codes down, up to 11 ps (codes 16 and 64). At 10 ps a step, where the cycles agree within 0.02 ps, rises up to 2.6 ns after a change of one or two bits still read up to 0.6 ps off and from 2.8 ns on within 0.05 ps, and after three or more bits 0.6 ps off at 3 ns. Those windows now settle 3.0 and 4.3 ns, at tt within about 0.1 ps. The deck's reading of the settled value at ss was not checked.

The duty corrector moves ck_s too
   The first lane run with the sampling measurement (``signoff sim ... lane`` at tt on the working tree just before af5d55a) trained to deskew code 99 and duty code 40, and its rising slicer sampled 0.170 UI and its falling one 0.132 UI late of their eye centres, where the model had predicted 0.006 and -0.002 UI (0.163 UI apart). The lane's ck_s rose 66 ps later after its pad crossing than the model's delay table put it. Short decks of the model's clock path at code 99 gave the parts. Duty code 40 moved ck_s itself 45.2 ps later than duty code 0, and the link table took the corrector to move only ckb_s. The lane's 20 ps time step with ``reltol=3e-3`` read another 16.5 ps later than 10 ps with the default tolerance. The deserialiser's load on ck_s, which the clock deck does not carry, added 5.8 ps and took 5.8 ps off the duty. The clock pad's edges from the forwarded clock lane rather than a bench source changed the receiver's delay by only 4 ps. The model now measures the move of ck_s at each duty code beside the duty and carries it in the link table as ``dcc_rise_ps`` (The link table, in Statistical model). The time step and the deserialiser's load are not changed. With the move of ck_s in the table (``signoff sim ... lane`` at tt on 66686e2) the lane trained to codes 94 and 39, and the row read 0.0882 UI, with the lane 0.080 and 0.053 UI late against -0.008 and -0.007 predicted, so it stays open (``signoff/pending``).

Data delay from either pad edge of an uneven clock
   The link table took ``data_delay_ps`` as the mean time from the nearest forwarded clock edge at the receive pad, of either polarity, to the settled steps' vref crossings. The forwarded clock is high for 482 ps at fs, not 500, because the driver's rising and falling edges differ, while the data's bits are 500 ps apart. Bits launched with a falling edge were thus timed from an edge 18 ps early, and the table put the bit start at 19.2 ps where the rising edges' one-UI grid puts it at 9.9 ps (lane bench at fs on 1e9e6dd and on 57f8561, schematic). The clock deck's delay was also taken from the last pad crossing of either polarity, which mattered nothing while its pad was driven at even duty. Both are now taken from the rising pad edges only.

Clock deck driven from a bench source
   The clock deck drove its pad from a 60 ps bench edge through 50 ohm, while the lane's clock receiver sees the forwarded clock lane's own edges, which rise more slowly. At fs the receiver's output rose 235.9 ps after the pad's rising crossing in the data run and 226.1 ps in the clock deck, 9.8 ps apart, while the falls were 0.9 ps apart (lane bench at fs on 1e9e6dd, data and clock decks). The model corrected the sampling clock's duty for this from the receiver's high time, but not the time of ck_s itself, so the table put ck_s 9.8 ps early. The clock deck now carries the forwarded clock lane from ``ck1g`` through ``tx_mux2`` and ``tx_drv``, as the lane has it, and the duty correction is gone. The two runs' pad high times agree within 0.5 ps at fs.

Clock deck at 10 ps a step
   A short deck of the clock path at code 128 put ck_s 9.95 ps later at 10 ps a step than at 1 ps at tt, and 8.34 ps later at ss, under sign-off's compatibility mode (short decks by hand on 57f8561). The clock decks now run at 3 ps, which is within 1.5 ps of 1 ps at both (Time step of the clock decks, in Statistical model). At fs the whole clock deck took 549 CPU s against 215 at 10 ps.

Settled steps that miss the single-bit interference
   In the lane at fs the vref crossings of transitions that end a single bit came 11 ps (rising) and 15 to 17 ps (falling) earlier than those after two bits alike or more, which all lay within 1 ps of each other. The data run shows the same, 11.0 and 17.4 ps, but the model's superposition of the settled steps put every crossing within 2 ps of the settled one. Its eye was 16 ps wider than the lane's (0.928 UI against 0.896) and its centre 8 ps late. The model now moves the step of every transition that ends a single bit by the shift that the data run measures, and at fs its eye on the lane's pattern is 0.893 UI wide (lane bench at fs on 1e9e6dd and the model read from the run on 57f8561, schematic).

Operating point at ff took a UI count from the insertion
   In the CI run on e18ef68 the model bench at ff read ``drift_per_k`` 0.0357, about twenty times the other corners, and its drift sweeps failed 9 checks with a centre error of 0.5 UI. At ff and -20 C the operating point left the forwarded clock's pad and the line part way between the rails, so the pad fell at 0.21 ns and ck_s moved several times before the clock started at 2 ns. The whole insertion, taken from the first ck_s change after the first rising pad edge, then counted a disturbance still in flight and came out six UIs short, while the hot end, which started cleanly, counted them all. The clock started at 2 ns in both decks. It now starts after 9 ns of quiet, longer than the line's insertion at ss, and the reading refuses a start whose first two ck_s changes after the first pad edge are not a high or low time apart.

Clock buffer read while the line followed a code
   The first clock deck read in parts took the clock buffer's delay in every window and let the line settle 0.75 ns, as the deskew bench does. At ss (``signoff sim signoff/haskew.toml model --corner ss``, schematic, working tree) its delays and duties differed from the deck with whole-insertion windows by up to 1.35 and 1.40 ps, with the two errors of each code opposite in sign. Two causes were found. While the line follows a deskew change, its in-flight edges leave ck_d with periods of 980 to 1120 ps and high times up to 609 ps, and the starved buffer's delay to ck_s moved by up to 1.6 ps with the low time before each edge. The carry from code 8 to code 16 read the line 1.6 ps short with 0.75 ns of settling and within 0.1 ps of later readings with 1.0 ns. The buffer is now read only at code 128, in the first window and in the duty code windows, where ck_d is steady, and the line settles 1.0 ns. The deskew bench's own 2 ns words with 0.75 ns of settling were not checked against this.

Clock buffer fault read as a crash
   In the CI run on afff02c the planted clock buffer fault (the ckb_s driver's pfet at a quarter of its width) was not caught: the model bench at sf stopped with "a buffer output rise lies over a quarter period from its ck_d edge" instead of printing a centre error, so ``centre_drift_sf`` had no value to go from pass to fail. The reader paired each ckb_s rise with a ck_d fall using ck_s's estimated delay, and the weak driver put ckb_s about 290 ps later than that. ckb_s's estimate is now ck_s's, moved by the span from a ck_s rise to the next ckb_s rise less ck_d's high time (``falling_estimate``). The patched copy then stopped at the next window: ckb_s did not rise between 49.5 and 51.0 ns at code 8. The deck jumped from code 128, where the duty codes were read first, down to code 0, and while the line followed the jump its in-flight edges came 0.72 to 0.83 ns apart at ck_d, too short for the weak driver to bring ckb_s through mid-rail (it reached 1.16 V at most in that stretch). The deck now steps the deskew codes only upwards, from code 0, with the duty codes read at code 128 on the way, so that a code change only stretches the clock's high and low times, and the window entered at code 128 settles as long as the first window (8.5 ns). A first try settled it 4.0 ns, the line's settling and then the buffer's, and at ss the one ck_s rise in its read span came 1.1 ps early against the settled edges, because pulses that were in the line at the change from code 112 reach ck_d up to one insertion (about 5.4 ns there) later with high times of up to 573 ps; the corrector's range then moved by 8 ps, from 334.3 to 342.1, since every bit's weight is taken from that reading. With the 4.0 ns window the patched copy read a centre error of 0.5 UI and 14 failed checks at sf (``signoff sim signoff/haskew.toml model --corner sf`` on the working tree, schematic).

Stage slopes tilted by the window's mix of edges
   Between the two clean runs at sf above, the model's random jitter moved from 1.45 to 1.70 ps a sigma, and the worst centre error in the drift sweeps from 0.0448 to 0.0499 UI, though the clock path's delays and duties moved by less than 1 ps. Each stage's slope was the mean over every mid-rail crossing in a read window of 1.4 ns, which holds three edges, two of one kind and one of the other, and which kind has two depends on the window's phase. A chain node rises and falls at different slopes (1.70 and 1.45 times 10^10 V/s means at sf in the two windows), and the chain stage counts 68 times in the sum. The slope is now the mean of the rising edges' mean and the falling edges' mean, and a window without both fails. Read that way, both runs' records give the same slopes within 0.1% at sf and ss.

Clock deck's operating point at ff
   The clock and drift decks wait 9 ns before the forwarded clock starts, and at 3 ps a step those 9 ns cost as much as 9 ns of running clock (3008 time points and 24 s of ngspice's transient time in a deck of the first 9 ns at tt alone), about a fifth of the clock deck and almost half of each drift run. The wait is there because at ff and -20 C ngspice's gmin stepping leaves the forwarded clock lane in an operating point part way between the rails: ck1g at 66 mV with 1.3 mA flowing back through its 50 ohm source, ck_q at 1.04 V, and the pad, ck_rx and the line near 0.9 V. Setting ``.nodeset`` on the mux's clock latch (c low, cb high) left that point unchanged. With ``gminsteps=0`` ngspice used source stepping and found the rails at ff (ck1g at 0.2 nV), so the clock could start after 1 ns; but in ``signoff sim signoff/haskew.toml model --corner tt`` the clock deck then stopped with "source stepping failed" and "Transient op failed, timestep too small", while the drift deck at tt converged. The attempt was dropped, the decks keep gmin stepping and the 9 ns, and the line deck, which has no mux, starts after 1 ns.

   A scratch run of the operating point alone at each corner and drift end (the clock deck's netlist with each corner's models, 17 conditions) found the state part way between the rails only at ff and -20 C, at the corner itself and at its low-supply end; everywhere else ck_q sat within 0.13 mV of 0 V and ck_s at the rail. ``.nodeset v(ck_q)=0`` left the ff point as it was, but ``.ic v(ck_q)=0``, which holds the node only while the transient's operating point is found, put ck_q at 0 V, ck_d at 0.4 uV and ckb_s at 1.89 V there, and the circuit stayed at rest over the next 2 ns. The clock and drift decks now hold ck_q that way and start the clock after 1 ns. At ff, with both old and new decks side by side on the machine, the clock deck took 130.8 CPU s against 146.8 (13,490 time points against 16,158) and the drift deck 85.6 against 126.9 (4,148 points a drift end against 6,814). The lane had the same fault at ff, with both transmit muxes' outputs near 1.05 V and rx_in at 1.02 V at its operating point, so the lane and its clock path deck hold both mux outputs the same way; in the first 30 ns of the ff lane that took 2.5% fewer iterations.

Noise deck under gmin stepping at ff
   The noise deck took 56 to 64 CPU s at ff in the lane and model benches against 7 to 12 at the other corners, and its log showed ngspice's gmin stepping 245 times, once for nearly every DC point of the threshold sweeps, though none of those sweeps is of the buffer. A copy of the ff deck from the CI run on 174efd7 ran in 55 CPU s as it was, 58 with ``gminsteps=0`` and 23 with the reference ladder taken out, but in 8 CPU s without the tail stage's load, the whole extracted clock buffer, whose DC point at ff and -20 C ngspice could not reach directly. The tail is now loaded by the buffer's input stage with its drawn wire (``benches/clkbuf_input.spice``), as in the deskew bench and the line deck: that copy ran in 6.8 CPU s, with every figure the same but the tail's output noise, 2.325 mV against 2.298. In the model bench at ff (``signoff sim signoff/haskew.toml model --corner ff`` on dfd72fb, schematic) the noise deck then took 7.8 CPU s, the random jitter moved from 1.15704 to 1.15709 ps a sigma, and the worst centre error stayed at 0.0320 UI.

rxclk deck at a coarser step
----------------------------

A 10 ps step with reltol 3e-3 read every code of the full sweep at tt within 0.43 ps of the 5 ps step and took 39% of its CPU time. In ``signoff sim signoff/haskew.toml rxclk --corner tt`` the trim at -0.05 UI then ended 0.037 UI from even duty against 0.03. That was first put down to a reading near a 12 ps boundary of the training's quantum; its records were not kept.

A later run of the same trim at 10 ps with the default tolerance showed a cause in the deck itself: from code 3 on every code read the same -10.38 ps, and the walk ran out to code +31. The deck sets each code while the transient stands at a ``stop when time = T`` condition and then resumes; at 10 ps a step the resumed run stepped over the next such time, ran on to its end with the code unchanged, and every later reading came from that one waveform. The full sweep had happened to land on its stop times.

Fix: each stop is ``stop when time > T`` after ``delete all`` removes the conditions already met, and a run whose last point lies more than 20 ps past its stop writes a line that the post script can't read, so it fails. With that, 10 ps a step read every code of the full sweep within 0.30 ps of 5 ps at tt and 0.53 ps at ss, range and largest step within 0.2 ps, in 63% of the CPU time, and ``signoff sim signoff/haskew.toml rxclk --corner tt`` met every rxclk row (duty after trim at most 0.0043 UI, mismatch samples at most 0.0050 UI). The deck then ran at 10 ps with the default tolerance, until the entry below.

Readings scattered by the step, the tolerance and device bypass
   When the rxclk deck took the real clock path (1d488d3) it ran at 10 ps with reltol 3e-3 and ``bypass=1``, to save CPU time. Its single readings then scattered by 1 to 2 ps from code to code at ss and read about 3 ps low at the end of the negative codes at sf. In the full sweep at ss codes +28 to +31 read 169.07, 179.33, 186.34 and 198.03 ps, and the step from +30 to +31 11.69 ps, over the ``dcc_step`` row, and at sf with +0.1 UI at the pad code -31 read 11.52 ps (0.0230 UI). The same deck at a 2.5 ps step with ngspice's default tolerance and no bypass read 167.48, 175.88, 184.58 and 194.33 ps at ss, a largest step of 9.75 ps, and 14.84 ps (0.0297 UI) at sf, so the bench had shown ss over its row and sf with 0.0070 UI to spare where it has 0.0003.

   The deck was run once at ss (every code, no input) and once at sf (+0.1 UI) at each setting below, each ``signoff sim signoff/haskew.toml rxclk --corner C --samples 0`` with the corner's own supplies and temperature in a scratch copy of c227f07, extracted, eight runs on the eight cores at once. The table gives the largest distance from the 2.5 ps reference over the 63 codes at ss, their standard deviation, the largest step at ss, code -31 at sf less the reference, and the CPU seconds of the two runs.

   .. list-table::
      :header-rows: 1

      * - Step and options
        - ss, largest (ps)
        - ss, deviation (ps)
        - ss, largest step (ps)
        - sf, code -31 (ps)
        - CPU s, ss and sf
      * - 10 ps, reltol 3e-3, bypass
        - 3.70
        - 1.86
        - 11.69
        - -3.32
        - 529, 317
      * - 5 ps, reltol 3e-3, bypass
        - 2.56
        - 1.47
        - 9.31
        - -2.94
        - 1068, 644
      * - 10 ps, bypass
        - 1.43
        - 0.88
        - 9.75
        - -0.89
        - 645, 367
      * - 7 ps, bypass
        - 2.16
        - 1.12
        - 10.32
        - -0.70
        - 771, 481
      * - 5 ps, bypass
        - 1.62
        - 1.13
        - 10.06
        - -2.08
        - 955, 616
      * - 10 ps
        - 0.66
        - 0.26
        - 9.32
        - -0.27
        - 680, 425
      * - 8 ps
        - 0.62
        - 0.28
        - 9.73
        - +0.01
        - 810, 463
      * - 7 ps
        - 0.32
        - 0.13
        - 9.96
        - -0.00
        - 857, 595
      * - 5 ps
        - 0.12
        - 0.04
        - 9.70
        - -0.14
        - 1235, 757
      * - 2.5 ps, the reference
        - 0
        - 0
        - 9.75
        - 0
        - 2180, 1343

   Device bypass moved the readings most, more than the step: 5 ps with it scattered more than 10 ps without it. Only 5 ps with the default tolerance read within 0.2 ps of the reference at ss codes +28 to +31 and at sf code -31, and the deck now runs so. It costs about 2.4 times the CPU of the earlier setting. ``make rxclk-steps`` runs the deck as committed against the reference at both corners (Duty corrector in the datasheet gives its last run). The setting of 1d488d3 had been judged at code 0 alone, at sf and at ss with -20 C and the supplies split, where it read within 0.02 ps of a 2 ps step; the scatter lies at the codes away from 0.

Quantum boundary between deck and post script
---------------------------------------------

In a run of the mismatch samples at -0.05 UI at tt (10 ps step), the post script's check of the deck's walk failed on sample 8: the deck read code 2 as 5.99999 ps, inside the zero reading, and printed it with six digits as 6E-12, which the post script read as one quantum. Fix: the deck rounds the duty to whole femtoseconds before it quantises and prints it, and the post script quantises whole femtoseconds in integers, so both read a boundary alike (``tests/test_dcc.py``, a duty 0.4 attoseconds either side of 6 ps, replayed through the deck's own walk).
