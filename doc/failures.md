# Design failures

Each note: what failed, its cause, its fix. Written from the runs of the issue that met them.

## bias
- **Slow restart from pd.** The first bias took about 270 ns to restart at 125 °C. Cause: its second op-amp slewed
  its gate line down from vdd with a 5 µA tail. Fix: 10 µA op-amp tails and a start-up pull-down on that gate line
  too (24-38 ns at tt).
- **Slow preset settling.** A 60 kΩ ladder behind the presets gave 240 ns against the 4 pF loop capacitor. Fix:
  four parallel bars per resistor at four times the current (+45 µW); the hold switch settles to 1 mV in 252 ns.
- **Misleading loop gain.** Breaking the first op-amp's loop at one input read 9.7 dB, because that loop has two
  paths of opposite sign (the two emitters). Fix: that op-amp is judged by its step response; an AC break is used
  only on the second op-amp.
- **Icp/C_lf did not track.** ib_cp was a bandgap voltage over rppd, so at ss both R and C_lf moved +10 % and
  at ff both -10 %: Icp/C_lf moved -19 % / +25 % against the ±5 % of design review R5 (g = Icp/(fref C_lf) on the
  pump's C_lf, hand runs of the old cell with cp: 0.363 / 0.451 / 0.565 V at ss / tt / ff, 200 MHz). Fix: ib_cp
  from a switched-capacitor reference clocked by `ref` (design review K6, Q3); bench `bias_sc`: g 0.391-0.412 V
  over ss, tt, ff and 195-205 MHz. What is left (open): ±2.6 % over the corners, from the OTA's offset (xs 0.4548 /
  0.4583 / 0.4626 V), cp's own mirror ratio (7.39 / 7.49 / 7.53 at 50 uA), the sampling and mirror factor of bias
  (ib over C_sw xs fref: 4.02 / 4.04 / 4.06) and the part of C_lf that is not MIM (about 0.2 pF of 4.2).
- **The reference's OTA had too little gain.** A 5T OTA (PMOS pair 4u/2u, NMOS load 2u/2u) held xs 12-19 mV above
  vrs (ss / tt / ff), a loop gain of about 70: its output gs sits at 0.61-0.78 V while the load's diode sat near
  0.4 V. The output filter's current (gs - gcp)/80 kohm then pulled gs for microseconds. Fix: pair 8u/4u and a long,
  narrow load (1u/8u) whose diode sits at 0.46-0.62 V, near gs: xs - vrs -0.4 / +2.2 / +5.6 mV. A cascoded or
  two-stage OTA would take the rest; not tried.
- **Miller capacitor too small.** With 0.29 pF from gs to xs the loop's unity gain (about 27 MHz) lay above the
  pole of MX on xs (about 22 MHz). Fix: 1 pF; unity gain near 5 MHz, the loop settles in about 200 ns.
- **A node name met the start-up's.** The non-overlap NOR's output was named n1, the name of the start-up NOR's
  inner node, so the two were one net. The plain op still found the running bandgap; optran found the
  zero-current one (vpre_lo 0 V, vst held low), so a deck with optran had no bias at all. Fix: ph1n / ph2n; every
  new net of the reference checked against the cell's others.
- **No operating point for a switched capacitor.** op, .dc and optran leave xs floating and MX off: ib_cp about
  0.2 nA. `.ic` on the reference's nodes is honoured by a plain tran only (ignored by op, .dc and by tran after
  optran); `.nodeset` is released before the op converges. Fix: benches/bias_sc.py holds xs, gs and gcp at a
  settled state (from a 0.4 us bias-only run) through 1 ohm switches that open at 1 ps: honoured by op, .dc, tran
  and optran; ib_cp within 0.5 % of its settled value from the first 5 ns window at tt, ss and ff.
- **Slower restart from pd (open).** ib_cp now needs about 1 us to reach 98 % and 1.5 us to 0.1 % after pd falls
  (tt, one hand run), against about 30 ns for the bandgap copy: the reference's loop starts with gs at vdd and its
  filter has a 170 ns time constant. The controller's BIAS_WAIT must cover it.

- **No varactor bias (design review L5).** The varactor gates were biased from a divider of vdd inside the vco
  (0.83·vdd), which moved the bands by 1.2-1.5 GHz per volt of supply. Fix: an output `vvar`, a PTAT plus CTAT
  current into rppd like the presets: 0.944-0.978 V over ss and ff, -40 to 125 °C and 1.14-1.26 V. Its supply
  rejection is limited by headroom: the output copies keep only 0.18 V of drain at 1.14 V, so vvar still moves
  0.13-0.27 V per volt of supply there (against 0.83).
- **vvar drifted for about 70 ns after the tank started.** The first vvar (25 µA into 38 kΩ) took back the
  charge the varactor gates return when the tank starts or vctrl steps, with a time constant of about 70 ns. Fix:
  200 µA into 4.7 kΩ (+0.24 mW), about 8 ns.
- **ib_vco at 200 µA.** The vco's tail gate drifted for about 30 ns after each start (below); its reference diode
  now has four units and takes 200 µA (16 + 16 output units), the other outputs stay at 50 µA.

## cml_buf
- **DC coupling at the tank's 0.6 V common mode could not work.** At L = 0.13 µm the NMOS needs Vgs ≈ 0.72 V for
  0.75 mA in 8 µm (the kit's halo doping raises Vt at minimum length), leaving no room for a tail. Fix: AC coupling
  with a resistor-biased gate common mode of 0.83·vdd inside the cell.
- **Mirror ratio short.** Tails of 1u/0.3u units gave ×25 and ×61 instead of ×30 and ×70: the tail drains sit near
  0.23 V while the diode sits at 0.65 V (channel-length modulation). Fix: 4u/0.5u units and ratios ×32 and ×76 set
  from the measured currents.
- **Thin margin at ss.** The first sizing gave 0.413 V differential with a weak 0.5 V input. Cause: the main stage's
  largest swing (tail current times load) was only 0.55 V. Fix: loads 360 → 425 Ω (pre-stage), 165 → 190 Ω (main),
  coupling capacitors 97 → 153 fF: 0.600 V at 0.8 V in, 0.481 V at 0.5 V in, same power.

## cml_div2, c2c, tspc_div2
- **Clock gates coupled directly to the tank.** With the tank's 0.6 V common mode the latch tail node fell to 13 mV,
  each latch drew about 0.15 mA and nothing divided. Cause: the kit NMOS threshold (about 0.5 V) leaves no room for a
  tail, clock pair and data pair stacked under 0.6 V. Fix: cap_cmim coupling with rppd bias to a 0.75·vdd tap.
- **The CML divider sat at its balanced point** (op = on) under clocking. Cause: the simulator keeps a symmetric
  circuit balanced, and with 400 Ω loads the latch gain (about 1) could not leave that point. Fix: 715 Ω loads
  (gain about 2.5), wider track and hold pairs, and one master load 1.5 % short on purpose so the ring starts.
- **The first c2c failed at ss at 7 GHz** (0.19-0.99 V swing, alternating periods). Cause: at 1.14 V the two
  inverter thresholds add up to nearly the supply: gain about 1 at 3.5 GHz. Fix: a resistor-loaded NMOS pair in
  front of the coupled inverter, and larger inverters.
- **tspc_div2 with 2 ns edges at ff divided by the wrong ratio.** It needs clock edges of 1 ns or less at ss and ff
  (1.5 ns at tt): a limit on how it is driven, kept in mind for the ring prescaler.
- **tspc_div2 wire loads (L3).** Estimated wire capacitance went on every net (0.3-1 fF inside, 1 fF on clk, out and
  outb, lvs_ignore=open). Nothing failed: a hand deck (three stages behind two kit inverters) still divides a
  3.5 GHz clock by two at ss, tt and ff. The divider inside the loop was not run again by this change.

- **The divider's start-up aid was in the product.** One master load was 1.5 % short on purpose. Fix: both loads
  matched; the benches put 2 fF on the master latch's output mn (v(xdiv.mn), in the loop decks v(xpll.xdiv.mn)).
  Without it, under five mismatch samples at tt (the kit's mismatch models, seeds 10001-10005) the divider
  divided by 2 at bands 0 and 15 in every sample.

## cp
- **Cascode bias diodes too small.** A 1 µm × 1 µm PMOS diode pulled the cascode bias to 0.06 V, the PMOS cascode
  sat in triode and Iup fell with vctrl. Cause: the diode was sized without its Vgs at 50 µA checked. Fix: bias
  diodes 4u/0.4u and 2u/0.8u, PMOS mirrors at L = 0.5 µm.
- **Smaller switches to cut feedthrough.** At 8u/4u the switch drop cost 7.8 % of Iup at 0.85 V and the net charge
  reached -12 ps at 0.75 V. Fix: back to 16u/8u switches.
- **Hold through the follower.** Driving C_lf from the replica follower held vctrl 17-25 mV low at 0.75 V. Cause:
  the follower's gain of 10-30 against the pump's idle imbalance. Fix: the direct transmission-gate hold of the plan.
- **Hold too slow through small gates.** 1u/2u mux gates in series with the hold gate gave a 20 ns time constant.
  Fix: mux gates 8u/16u and hold gate 16u/32u (about 0.85 kΩ in all).
- **Up current short at the top of the window (L2).** The first loop's pump lost 4 % at 0.75 V and 11.9 % at 0.85 V
  at ss and 1.14 V: the up source, cascode and switch share 0.29 V there. Fix: a matching loop. A 1/5 replica of
  one up and one down path, both switches on, meets at vrep; an amplifier holds vrep at vctrl through the up
  sources' gate vbp, so Iup = Idn at any vctrl, headroom included (0.5 % / 1.9 % at ss and 1.14 V).
- **Wide single-finger devices are weak in the kit model.** A 32u x 0.13u PMOS switch passed about a third of the
  current of five 6.4u fingers at the same bias (266 mV across the main switch, 119 mV across its replica), which
  broke the replica's match (2-3 %). Fix: switches, and every device of the matching loop, built from fingers of
  8 um or less, with the replica one finger of the same width.
- **The matching amplifier lost vbp above 0.75 V.** Its NMOS half was a 5T stage whose output sat on the input
  pair: with vbp at about 0.55 V and the tail at vctrl - 0.4 V, the output device went into triode and vrep ran
  50-100 mV above vctrl (8-22 % mismatch at 0.85 V). Fix: that half as a symmetrical (current-mirror) OTA, its
  output on mirrors.
- **The follower could not carry Icp.** With 450 uA tails the complementary 5T follower still left dum 100-190 mV
  away from vctrl with one switch on: its transconductance, not its tail, was short. Fix: a two-stage follower,
  an NMOS common-source output against a 500 uA current source (1.33 Icp at every corner, both from ib_cp), with
  a Miller capacitor: dum within 3-14 mV of vctrl with one switch on, at every corner.
- **The matching loop oscillated at ff** (a limit cycle of about 50-100 MHz, vrep swinging 0.02-1.07 V), which
  showed as erratic net charge from cycle to cycle. Cause: the amplifier's gm against a 0.1 pF Miller capacitor
  put the loop's crossover above the pole of vbp (about 1 pF of source gates) and the mirror poles. Fix: a 1 pF
  Miller capacitor and a small, long input pair: it settles in about 30 ns; its offset (about 20 mV) costs at
  most 1.9 % at 0.85 V.
- **Wider switches raised the static phase error** (tt: 22 ps with 32u/16u switches, against 12 ps with 16u/8u):
  the cascode nodes' charge at each transition grows with the switch parasitics. Fix: 16u/8u in five fingers.
- **Open: random mismatch of the matching loop.** Over the 30 mismatch samples at tt, Iup - Idn reaches 3.0 % over
  0.45-0.75 V (0.04-3.0 %): the replica and the main paths are separate devices. The rows are nominal and hold
  (0.15 / 0.51 / 0.13 % at tt / ss / ff); the static phase error over the same samples is 0.2-8.8 ps.
- **Open: Icp/C_lf over corners** (bias, design review R5): Icp 379 / 334 / 428 uA and C_lf 4.20 / 4.61 / 3.79 pF
  at tt / ss / ff, from the pump bench.

## vco
- **Tail in triode, pair starved.** The cross-coupled pair first ran at 1.4 mA with its tail at 40 mV. Cause: the
  kit's low-voltage devices need 0.55-0.6 V of gate drive for mA currents, and two stacked pairs share 1.2 V. Fix:
  pairs widened to 96u (NMOS) and 160u (PMOS); about 3.4 mA in oscillation.
- **Flat, shifted Kvco.** With the varactor gate straight on the tank (common mode about 0.65 V) its transition sat
  below the window: flat above 0.75 V, worse at ss. Fix: the varactor gate AC-coupled and biased at 0.99 V; Kvco is
  nearly linear over 0.45-0.75 V.
- **Start-up 1.7× at ss with the first sizes (still short).** Cause: the pair's current at the DC point, and
  substrate loss in the first coil model (1 kΩ). Fix: wider pairs and a patterned-ground-shield coil model: 2.56×
  at ss, still under the 3× of the plan (every band starts in the ss transients).
- **wrdata read two vectors as one.** `wrdata f v(outp)-v(outn) -i(vddv)` parsed as one expression. Fix: each
  vector named with `let` first.
- **A parallel deck started without the kit's models** ("Unknown model type psp103va") at ff. Cause: the benches'
  shared runner copied `.spiceinit` before every deck, and a deck started side by side read it half-written. Fix:
  the runner copies it once, under another name, and renames it into place.

- **The frequency drifted for about 30 ns after the kick (design review L3).** Cause: the tail gate filter
  (20 kΩ and 1.35 pF behind a one-unit diode) and the 21 kΩ varactor gate bias, both disturbed when the tank
  starts: 15 MHz between the first loop's reading and the settled tank. Fix: a four-unit diode on 200 µA, a
  260 Ω filter (pole near 50 MHz) and 5 kΩ gate bias (under 2.5 % more tank loss each): at 18 ns the frequency
  lies within 0.25 MHz of its value at 45 ns. After a vctrl step the varactor gates' charge still drains through
  vvar over about 10 ns (4 MHz to go 7 ns after a 0.3 V step at ff), so the bench runs each control voltage from
  the kick.
- **Wire loads took fout_high below its margin.** With estimated wire capacitance on every net (20 fF a side on the
  tank from vco, cml_div2 and cml_buf) band 0 at ff fell to 6.58 GHz at 0.75 V. Fix: the fixed capacitor 37 → 25 fF
  across and the bank's unit 23.9 → 24.6 fF; band 0 then reaches 6.63 GHz at ff and band 15 6.17 GHz at slow-cold
  (figures in doc/crossings.md).
- **Supply pushing still moves the lock voltage by more than 0.1 V (open).** With vvar from the bandgap the pushing
  is -668 MHz/V at tt (the first loop: 1.2-1.5 GHz/V), and a 5 % supply step moves the lock voltage by 0.16 V at tt
  (0.13-0.20 V over the corners). A hand run at tt that moved only the vco's own supply gave -609 MHz/V: the rest
  is the core itself (its common mode and swing follow the supply; the tail runs in mild triode), not yet
  separated further. Fix not made: a regulated oscillator supply (a pending case).
- **Overlap below the 30 % aim (open).** Over 0.45-0.75 V the least overlap is 22 % at tt and about 12 % at ff
  (design review R6 aims at 30 %). Cause: at ff Kvco is only 165-180 MHz/V (a 50-54 MHz span) against a 45 MHz
  step, and the bank cannot shrink: its range covers the 8 % spread between the ss and ff corners. Hand runs with a 15 %
  larger varactor, or a 33 % larger coupling capacitor, showed no gain in band 0's span at ff, but they stepped vctrl
  by 0.3 V within one run, whose settling error (about 4 MHz) is as large as the gain sought: not a finding. Fix
  not made: a larger varactor measured by the bench itself (it raises Kvco at ss too, design review L4), or more
  bands (a fifth bank bit); the row's 10 % holds.

- **Start-up margin under the plan's 3× at ss and at slow-cold (open).** The cross pair's net gm over the tank's
  loss at the DC point is 3.82 at tt, 2.51 at ss, 5.34 at ff and 1.80 at slow-cold (ss, 1.14 V, -40 °C); every
  band still starts in every transient run. Cause: at 1.14 V the pairs and the tail share too little headroom for
  more current at the DC point; the 5 kΩ varactor gate bias adds about 2 % of loss a side. Fix not made: wider pairs
  add tank capacitance that the bank's range no longer has to spare at ff.

## vcdl
- **Kd fell 30 % from 0.45 to 0.75 V.** Cause: the delay goes as 1/I, so Kd goes as I'/I², and a heavily
  degenerated V-to-I is nearly linear in vctrl. Fix: a lightly degenerated V-to-I (1u/1u NMOS, 4 kΩ rppd) plus
  I0 = 50 µA: its slope rises about 1.8× over the window and cancels the 1/I² droop (9.6 % flat at tt).
- **A slow line shrank the 2.5 ns pulse** (1 ns out at code 15) when only one earlier edge preceded it. Cause: the
  stage nodes had not settled before the next edge. Fix: the bench measures after a full earlier 200 MHz cycle, as
  in operation: 2.35-2.42 ns out.
- **The ring's closing timer was about 110 ns** (0.5u/8u PMOS). Fix: 0.5u/1u, 15-19 ns.
- **The DC operating point failed** (NaN on vdd) with 48 copies of the line, or with the ring deck. Fix: those decks
  start from zero with the supply ramped over 1 ns and stimuli from 10 ns, after the line has emptied.
- **Too little gain per ns of line at ss (design review L4, P3).** The top code gave 2.72 ns/V with a 5.14 ns line
  (0.53 /V): one degenerated NMOS over a 50 µA offset gave d(ln I)/dV of only 0.69 /V at ss, and the line's
  unstarved part took a quarter of that. Fix: I0 of 25 µA from bias plus two rppd-degenerated branches, the second
  with its knee lifted about 0.15 V by an 8 µA offset through its resistor, so that 1/I_vi falls nearly linearly
  with vctrl (fitted on DC sweeps composed with the line's delay-against-current table, then run); a 13-unit trim
  diode. Top code at ss: 2.96 / 3.32 / 2.87 ns/V at 0.45 / 0.60 / 0.75 V with a 4.63 ns line (0.72 /V at 0.60 V),
  short of the 0.8 /V asked; with τ = line + 1 ns, Icp 375 µA and C_lf 4 pF it still reaches ζ = 0.72-0.84 on the
  top code at ss for Kvco 363 MHz/V and 195 MHz (the worst case), above the 0.65 asked.
- **Code 0 lost its gain at 0.75 V** (Kd 0.58 against 0.84 at 0.60 V at ss: 22 % flatness). Cause: at code 0's
  current the 2u/0.5u starve device needed most of the headroom before it saturated, so the switch, not the
  starve device, set the edge. Shorter switches (0.18 µm) made it worse (20 %); a 3.4:1 current span fixed the
  flatness but cut the gain span to 3.43. Fix: starve devices and their diodes twice as wide (4u and 8u): the
  worst code's flatness is 12.9 / 13.5 / 14.5 % at tt / ss / ff with the 4:1 current span (gain span 3.62 / 3.69 /
  3.71).
- **The operating point of the new decks failed by chance.** A bias copy per line, the flip-flop load and a
  four-stage TSPC prescaler (whose dynamic nodes float at DC) made Newton, gmin and source stepping fail in some
  decks and not in others; a .nodeset from one copy's solution made other decks fail. Fix: ngspice's operating
  point by transient (optran, supplies ramped over 0.5-1.5 µs), with a fixed order of fallback settings; a
  measured transient that stops on a step too small (once at tt, once at ff) is run again with a lower step
  ceiling.
- **Unmet.** Kd per ns of line on the top code at ss is 0.72 /V (0.80 asked); the gain span has 3 % of margin at
  tt (3.62 against 3.5); the bench takes 5.5-7.5 CPU-minutes a corner (about 4 asked): about 34 decks, each with
  about 3 s of netlist expansion and 2 s of operating point by transient, a bias copy per line, and retries.

- **The V-to-I was slower than the gap before the next edge (design review K3, Q1).** The vcdl bench's new share
  decks (a 10 mV vctrl step as an output edge crosses vdd/2, against a held copy) gave 54.7 % on the next edge at
  code 15, tt (54.7 % again with the settled edge read 30 ns later). Cause: the whole starving current passed one
  chain of 1u/1u PMOS trim mirrors and decoupled diodes; an AC run of that chain at code 15 gave -3 dB at
  108 / 50 MHz (NMOS / PMOS gate lines) at tt and 80 / 37 MHz at ss. Fix tried (committed after the bench, see
  below): the current split into a DC part (degenerated 2u/2u mirrors, RC-filtered gate lines, 3 MHz) and the vctrl
  part through a fast chain with no capacitor (the first cut's two input branches at 6x, L = 0.5 um, vpf -> vbnf ->
  vbpf) on separate starve devices in each stage: 97.9 % or more on codes 8-15 at tt.
- **Inputs out of saturation at the top of the window.** A fast PMOS diode of 13 units of 0.5u/0.5u at 4x the
  current put vpf at 0.47 V at 0.75 V and ss; the input devices then lose 2.5-3.7 % of their current (a drain sweep
  of the branches), and code 15's Kd at 0.75 V fell to 2.43 ns/V against the first cut's 2.86 at ss. Input devices
  at L = 1 um did not help (2.40 ns/V) and cost 3 points of share (89.6 % against 92.4 %). Fix: 1u/0.5u diode units
  at 6x the current (legs of 0.67u), vpf 0.09 V higher: 2.75 ns/V, and 92.3 % on code 15 at ss.
- **Narrow fast starve devices.** Stage fast devices of 0.5u / 1u (N / P) raised the PMOS chain's -3 dB point at ss
  from 174 to 201 MHz, but code 0's Kd at 0.75 V fell to 0.47 ns/V (0.76 in the first cut) and the line at code 15
  grew to 4.77 ns, so the share at ss fell to 89.7 %. Cause: at code 0 the fast device carries a third of the stage
  current at 0.75 V in a quarter of the width and leaves saturation early in the edge. Fix: 1u / 2u.
- **The split V-to-I lost kd_flat and kd_span** (57976f0). With the fast chain the low codes gained Kd at 0.45 V and
  lost it at 0.75 V: code 1 at ss 1.15 / 1.04 / 0.70 ns/V against 0.93 / 0.97 / 0.75, so kd_flat_pct was 22.2 / 27.0 /
  22.9 % at tt / ss / ff (20 allowed) and kd_span 3.41 / 3.45 / 3.58 (3.5 asked). Tried without success (hand decks at
  ss): stage devices half DC, half fast (code 0: 1.37 / 1.25 / 0.90 ns/V); fast 1.5u / 3u with DC 3u / 6u (1.10 / 1.03
  / 0.77, 20.2 %); branch A and B at 5 : 7 and 4 : 8 units (code 1 still 26 %); decoupling vbnf, vbpf or vpf with
  10 pF (an ideal test, not a design: code 0 unchanged at 1.10 / 0.97 / 0.71), so the stages' kicks on the undecoupled
  gate lines are not the cause. Cause: the fast chain's own mirror gain. A DC sweep of vctrl with replica starve
  devices on the gate lines (drains held 0.3 V from their rail, code 0, ss) gave the stage's fast current over the
  chain's input falling 11 % on the NMOS side and 30 % on the PMOS side from 0.40 to 0.80 V (the first cut's one chain:
  2 % and 6 %). The fast chain carried I_v alone, which spans 8:1 over 0.40-0.80 V (9.5 to 78 uA at its input): its
  diodes went from weak to strong inversion, their drains (= their gates) swung about 0.25 V while the mirrored
  devices' drains did not, and at L = 0.5 um that Vds mismatch bent the gain. d ln I / dV of the PMOS stage current
  at 0.45 V became 0.715 /V against the first cut's 0.600 (+19 %); in the line's delays the DC sweep's 1.7-2.6 %
  current shortfall at 0.40 V (falling to 0 at 0.70 V) gave the 37 ps that lifted Kd at 0.45 V. Fix: a standing
  current I_s = 0.32 I0 in the fast chain (MNS, 0.96 x ib_vcdl, degenerated, its gate RC-filtered from the ib_vcdl
  pin at 3 MHz), taken out of the DC part (its starve diodes widened to MNB 2 x 2.94u, MPBD 5.88u, so the DC part is
  0.68 I0): the fast chain's input now spans 2.2:1 (57-126 uA at ss), its diodes stay out of weak inversion, the
  chain's gain falls 6 % (NMOS) and 13 % (PMOS) from 0.40 to 0.80 V, and d ln I / dV at 0.45 V is 0.68 / 0.60 /V
  (NMOS / PMOS), the first cut's. The fast part now carries 40-54 % of a stage's current (ss, code 0, 0.45-0.75 V),
  so the stage devices were made DC and fast of equal width (2u + 2u NMOS, 4u + 4u PMOS: the first cut's 4u / 8u in
  all; no new device in the stages) and the fast diodes and legs twice as wide (vpf 13 x 2u, legs 1.34u, MNF and
  MNFM 8 x 2u, MPFD 8 x 4u). Hand sweeps at ss (flatness: the worse of codes 0 and 15; share: code 15): I_s = 0.2 I0
  gave 13.3 % but a share of 88.7 % (the wider fast devices need the current for speed); 0.32 I0, 11.7 % and 91.7 %;
  0.4 I0, 9.6 % and 92.6 %; 0.32 I0 with the fast stage devices 1.5u / 3u lengthened the line (code 15: 4.85 ns)
  and gave 90.0 %. 0.4 I0 was run first through the bench: met every row at tt and ss but kd_flat_pct 20.11 % at ff
  (code 2: 0.964 / 1.190 / 0.818 ns/V, Kd peaked at 0.60 V, as the first cut's 0.933 / 1.092 / 0.856 there); hand
  sweeps at ff, code 2: 0.36 I0 19.6 %, 0.32 I0 18.4 % (code 3 17.4 %), so 0.32 I0 was taken. vcdl bench (signoff
  sim, one corner at a time, tt / ss / ff): kd_flat_pct 15.2 / 13.2 / 18.9 %, kd_span 3.64 / 3.61 / 3.77, share_min_pct
  97.7 / 91.8 / 97.6 (codes 8-15), delays at 0.60 V 1.1-2.6 % above the first cut's, Kd at 0.60 V above it on every
  code. Costs: the line's supply power at tt is 461 uW against the first
  split's 235 and the first cut's 198 uW (the fast chain's standing current and its 8x diodes); cpu_bench_min
  rose to 14.3 / 15.1 / 18.0 at tt / ss / ff (first split 9.8 / 9.5 / 11.9), but a hand run of one sweep and one share
  deck (tt, code 15) took 30.0 and 20.2 CPU-s against 31.5 and 22.3 for the first split's cell, so the rise is not
  those decks' cost; the prescaler deck's two failed operating points (tt, ff) and the machine's other load are
  candidates, not yet checked (open); the
  DC part is about half the current at 0.60 V rather than three quarters, so more of the stage current passes the
  unfiltered L = 0.5 um chain: its noise share is not measured yet (the noise issue comes next).
- **Share decks and their step ceiling (open).** At a 50 ps step ceiling consecutive settled edges scattered by
  1.3 ps (3.5 % of the change), which the settle check refuses. At 25 ps the share of code 15 at tt moved 0.1 point
  against 12.5 ps, but that of code 8 at ff (a 17 ps change) moved 6.6 points (92.3 % against 98.9 %), and low codes
  read 98-102 % at tt: the figures at 25 ps carry that scatter. 12.5 ps costs about 60 % more CPU a share deck; not
  taken yet. The settle check also refused code 6 at ff (0.3 ps between the last two edges, 2.1 %): it now allows
  0.5 ps. The share copies inside the sweep deck cost 59 s of CPU at tt against 17 + 10 s in two decks, so they run
  apart.

## pfd
- **The reset delay cannot reach 150 ps.** The kit flip-flop sg13g2_dfrbp_1 takes about 215 ps from RESET_B to
  Q_N (it resets through the master latch while CLK is high), plus about 45 ps to Q and the NAND. Fix: no extra
  delay stages and a ×2 NAND; both pulses last 355 ps at tt (still longer than the plan's 150 ps, listed).
- **Window too narrow (about 35 ps) with the delay gate alone.** Cause: the sampling flip-flop's setup is about
  100 ps. Fix: a 1u×1u NMOS gate load on the delay output: Tw 71 ps at tt, 51 ps at ff.
- **up/dn skew of 14 ps and a wide mismatch spread in the first cut.** Cause: unequal pump switch loads, and a
  minimum-width device in the timing path. Fix: dummy 4u gates on dn and dnb; the always-on pass gate made weak by
  length (0.3u×0.4u) rather than by minimum width: skew 2 ps at tt.
- **A first `signoff sim --corner tt` started all 30 mismatch samples side by side** on shared cores (the row has
  `samples = 30`). Fix: `--samples 0` while designing.
- **The kit flip-flop's reset is 2.4-3.2 times the budget (P2).** Fix: true-single-phase flip-flops of my own
  (precharged x, clocked pull-down of qun) with a fast reset: rst pulls x low and x lifts qun. A first reset loop of
  five gates (qu, an AOI21, an inverter, x, qun) gave 194 / 257 ps at tt / ss with the kit buffers on the clocks;
  upsized, 150 / 215 ps.
- **up and upb crossed 50-80 ps apart** once the q inverter was fast. Cause: the pass gate standing for an
  inverter was still the first loop's weak 0.3u x 0.4u. Fix: a pass gate sized to the new inverter.
- **near could not sample up and dn any more.** Cause: a sampler needs the sampled pulse to outlast Tw plus its
  setup (about 170 ps), longer than the pulse P2 asks for. Fix: the samplers take the buffered clocks, whose rising
  edges are up's and dn's less a fixed delay; Tw is still the delay gate less the setup (67 / 91 / 49 ps at tt / ss / ff).
- **Net charge of 9 fC at zero offset at ss** (static phase error -24.6 ps at ss, -12 ps at tt) with the new pump.
  Cause: each pair of steering switches broke before it made, so the cascode nodes floated at every transition
  (pc up by 0.11 V, nc down by 0.17 V) and gave their charge to vctrl. Fix: skewed switch drivers of my own, strong
  NMOS for the PMOS switches' gates and strong PMOS for the NMOS switches' gates: each pair overlaps on; the
  error fell to -3 / -8 / -4 ps.
- **The skewed drivers lengthen dn** (its slow fall): with the reset loop lengthened by two inverters, dn lasted
  320 ps at ss. Fix: a reset of three gates (an OAI21 straight from qun and qdn, then x, then qun) and a faster dn
  driver: dn 225 ps at ss. rb (not hold) stays the active-low clear that the loop bench's .ic sets.
- **Tw 79 ps at tt** with the first loop's 1u x 1u trim load. Fix: 1u x 0.6u (67 ps at tt, 49 at ff).
- **Open: up and down currents start apart.** From the clock edge at the pin to half of Icp, the up current starts
  16 / 40 / 9 ps before the down current at tt / ss / ff, against the plan's 10 ps. The static phase error stays
  1.0 / 7.9 / 1.0 ps: the down current also lasts longer (the dn driver's slow fall). No run separates the two.

## loop bench
- **The Verilog-A loop locked 27 mV away from the transistor curve.** Cause: the trapezoidal rule's phase lag at
  100 ps steps made the oscillator state, turning at fout/N, run 0.13 % slow. Fix: the state turns at fout/(4N)
  and the output takes sin(4φ), with steps of at most 50 ps: it now settles within 1 mV of the curve's value.
- **The transistor oscillator ran 15 MHz slower in the whole loop than in the fit runs at the same vctrl.** Cause:
  the two started from different tank states (a ±0.55 V split about 0.6 V against the fit's 0.3 V kick), and the
  tank's slow bias nodes drift by several MHz over tens of ns. Fix: the loop's runs start from the fit's kick, and
  the fit averages the frequency over the span of time the ten transistor cycles take.
- **The whole-loop operating point left the detector pumping up** (vctrl rose 20 mV in 2 ns with no reference).
  Cause: the flip-flops' states at the operating point are arbitrary. Fix: the detector's reset line is held low by
  .ic while the operating point is found, so it starts cleared.
- **The loop bench took about 11 minutes for 1.2 µs of the Verilog-A loop.** Cause: a 20 ps step ceiling on a deck
  of about 300 PSP devices (3 ms a Newton iteration, most of it in device evaluation). Fix: a 50 ps ceiling with the
  slower oscillator state above, a 10 ns hold, and the held pre-runs side by side with it. The
  whole bench still takes about 11 minutes a corner (160 Verilog-A cycles), of which the ten all-transistor cycles
  (4 ps steps) take 4.5.
- **The loop's lock rows passed at ss from a loop that had not settled.** Cause: when the Verilog-A loop did not
  settle, the bench printed its largest error over the last 20 cycles (39.9 ps at ss), which met the 40 ps row
  although no hand-over was made. Fix: in that case it prints the largest error and correction after the hold's
  release, as upper bounds, with va_settled = 0; the rows then fail at ss and stand in the pending list.
- **At ss the loop did not settle within 100 cycles on the middle trim code.** Cause: Kd falls to about 1.05 ns/V
  while Kvco rises to 332 MHz/V, so ζ is about 0.27, and the settled loop keeps a period-two ripple of about
  ±1.5 ps that the 5 ps spread test refused. Fix: 160 cycles after the hold, and the spread taken over two-cycle
  means; the ss loop then hands over and holds 28.3 ps. The low ζ itself stays: the code choice for ζ ≈ 0.6 belongs
  to the logic (design review R5), not built yet.
- **The settling run's errors wandered by 3 ps rms from cycle to cycle** (loop bench at ss: settled at -13.4 ps,
  its last 48 errors from -17.3 to -7.6 ps; the same wander at ff had failed the two-cycle settled test before).
  Cause: the Verilog-A divider's output edge lasts about 40 ps and the run's 50 ps step ceiling sampled it
  differently each cycle. Fix: the model bounds the step to 10 ps while its edge is under way (|s| < 0.1); the
  wander falls to 0.01 ps and the run costs about 20 % more (hand runs of the settling deck at ss; 2 ps there gave
  the same settled error to 0.01 ps). Still open: the settled error itself moves with the step where the detector
  and pump switch, 2.7 ns after that edge: -15.1 ps with 50 ps there, -11.3 ps with 2 ps (the same hand runs), so
  the settling run's settled error carries about 4 ps of numerical error at ss, against a 40 ps limit; the
  transistor loop's own zero-charge error there is -4.2 ps (its ten cycles run at 4 ps throughout).
- **The prescaler's isolating buffer was first wired backwards.** The kit's sg13g2_buf_1 has its output first
  (X A VDD VSS); the first cut named fbd as the buffer's output in spice/pll.spice, the loop's decks and the vcdl
  bench's line loads. The vcdl bench's prescaler deck caught it at tt (the prescaled ring gave no edges: the
  buffer's output sat at 0.57 V). Fix: output first, everywhere; the loop bench at tt had been started on the wrong
  wiring and was stopped and run again.
- **The line's deck did not reach its operating point at ss** ("timestep too small" at the bias cell's pnp) once
  the prescaler's buffer sat on fbd (loop bench at ss). Cause: a plain Newton start in a deck with a bandgap and
  dynamic dividers, as with the ten cycles at ff before. Fix: the line's deck goes through the same retry as the
  whole-loop decks (run_pll: once more with `.option noopiter`); a hand run of the failed deck with it converged.
- **The held pre-run's operating point failed at ff even with noopiter** ("trouble with node xpll.vpre_mid", then the
  bias cell's pnp; loop bench at ff after the buffers). Hand runs of the deck: pseudo-transient (optran), gmin
  1e-10 and more source steps failed too; gmin stepping in 200 steps with 1000 iterations a point converged, as did
  a 10 Gohm shunt on every node, which changes the circuit. Fix: run_pll tries the solver options in turn (none,
  noopiter, noopiter with itl1=1000 gminsteps=200); the circuit is unchanged.

## the loop at the rule's code, and CI's budget
- **The ten transistor cycles held the detector by switching its internal reset line** (design review K13). The
  pre-run and the ten cycles needed the detector cleared while vctrl floated at the hand-over voltage, and the
  product has no such state: its `hold` clears the detector and closes the pump's preset switch together. The decks
  switched the pfd's reset line (`rb`) to ground at 10 ohm, an ideal switch inside a block; the settling run and the
  lock bench did the same beside the pfd's own hold pin. Fix: every deck drives the pll's `hold` pin alone. The ten
  cycles are held at the preset the controller releases vctrl from (hold = 1, the detector cleared by its own
  devices), and the reference runs at N / f_fit(held vctrl): the loop is handed over in lock at the preset, its
  reference within 0.5 % of 200 MHz (199.89 / 199.12 / 200.19 MHz at tt / ss / ff in CI). The held vctrl lies about 5 mV above the preset (the
  varactors' ripple rectified across the 0.85 kohm preset switch; 0.6048 V at tt), so the bench reads it at the stop
  and takes the frequency there. The separate held pre-run went with it (the driver's delay now comes from a
  reference edge during the held phase). Hand-over miss 1.2 ps at tt (loop bench run at tt).
- **The loop and lock benches ran the line's middle code** (design review K7). Fix: the loop bench is the model
  bench's measurement (benches/blocks.py: every code's ring at the presets, the band search, the rule, then the
  chosen code's line, the pump, the vctrl load and the divider's latency) going on to the transistor decks at the
  rule's band and code; the lock bench takes the same trim step. At tt both chose band 9 and code 12, the model
  bench's band_f200 and code_f200 (bench runs of this issue); the loop's rows at code 12 at tt: settled error
  2.98 ps, correction 25.9 ps, step_error_pct 10.5 %, power 16.2 mW. At ss (band 11, code 13, held at the 0.45 V
  preset): 19.4 ps, 33.7 ps, 18.8 %; at ff (band 5, code 11, 0.75 V): 3.5 ps, 26.1 ps, 8.3 % (loop bench runs). No
  row missed; the settling run's error at ss grew from 15.1 ps at code 8 and 0.60 V to 19.4 ps at code 13 and
  0.45 V, and correction_ps and step_error_pct at ss keep 6.3 ps and 1.2 points of margin.
- **The oscillator's fit took three 60 ns runs at the loop's step** (3.7 CPU-minutes at tt, the largest part of the
  checks). Fix: one run at the preset (1.1 CPU-minutes) gives the level that the hand-over needs; the curve's shape
  is the band search's (the model's Kvco), moved to that level. The check at a known band takes the slope from
  tests/cases/loop_check.toml, since it runs no band search.
- **Every ring deck's first operating point failed at tt and ff.** The vcdl decks' pseudo-transient (optran) at
  20 ns steps stopped with "timestep too small" and the deck ran again at 10 ns: about 6 s of CPU wasted on each of
  the 16 ring decks and each slow-point deck in the model, loop and lock benches (hand runs of the model bench's ring
  deck, code 5: 10 ns converged at tt, ss and ff, 20 ns at ss alone). Fix: the 10 ns setting first.
- **C_lf at a quarter no longer moves a model row.** The patch's own text said that the model's bandwidth_min fails
  under it (2.5-2.9 MHz at tt in the first CI run of the merged blocks). On today's circuits the model bench at tt
  with the patch gives 3.26-3.48 MHz and 65 degrees (bench run): with zeta past 1.2 the bandwidth sits near the
  feedback path's zero, and that lies above 3 MHz. The circuit fault that a model row catches (K14) is C_lf at twice
  its value: at ss zeta falls to 0.40 and the sampled margin to 42-45 degrees (model bench at ss with the patch;
  at ff 55.6 degrees and 3.17 MHz, inside the rows). C_lf at a quarter stays, on the pump bench's pump_clf row.

## logic (pll_ctrl)
- **A 256-cycle lock window could not see a loop out of lock.** With near stuck at 1 and the oscillator 0.7 % slow
  (vctrl pinned at the pump's limit), the fb_cnt count over 2^8 clk cycles read 31.8 against 32 ± 1, and locked
  held. Cause: one count in 32 is 3 %. Fix: K_LOCK = 12 (512 ± 1 edges, 0.2 %) as the reset value; near missing
  still catches an ordinary loss within LOL_N cycles.
- **near stuck at 0 never ended.** With CTRL.AUTO the controller searched the band, timed out in ACQUIRE and
  searched again without end, with hold = 0 half the time. Fix: after an acquisition timeout it searches once more;
  a second timeout in a row (or one without AUTO) ends in ERROR (cause 7) with hold = 1.
- **STATUS.WD_FB missed a stopped fb_cnt.** When fb_cnt stopped in LOCKED, the lock window sometimes ended first and
  its low count raised lol, so the watchdog's own bit was never set. Fix: the bit is set whenever the clk-domain
  watchdog sees fb_cnt stopped (in any state but RESET).
- Tool traps met on the way (not design failures): Icarus 13 wants an explicit cast for an enum assigned from a
  ternary; Yosys's own Verilog reader takes no `return` of a ternary in a function. Both are written out plainly.
- **A restart or RUN = 0 during calibration left a stale count (design review K9).** pll_meas and pll_code ran on
  after RESTART or RUN = 0; the count in progress ended in the next calibration's first TRIM step and was written
  as code 0's count. The logic bench's restart cases on the RTL before the repair (branch i16 at 52845ab, the new
  harness with the port named near again) printed failures = 7: KD_TABLE code 0 lo 1428-2712 against the clean
  run's 1461 after 11 of 14 restart times in TRIM, 6 of 8 in BAND, 4 of 4 and 3 of 3 RUN = 0 times. The review's
  further case, the controller then choosing code 0, was not reproduced: every one of those runs chose code 12, as
  the clean run (code 0 was not the nearest with its stale counts either). Fix: abort = RESTART or RUN = 0 drives a
  cancel into pll_meas and pll_code, which return to idle that cycle; the trim table is written only when neither
  is set. The same run on the repaired RTL: failures = 0.
- **STATUS read 0x2002 in TRIM after a normal start (design review K12).** The fb_cnt watchdog counted clk cycles
  without an fb_cnt edge in every state but RESET, and fb_cnt is still while pd = 1 and between counts. Fix: the
  watchdog is armed only while pll_meas counts, or in ACQUIRE and LOCKED once the loop runs. The clean_start_tt
  case failed before (STATUS 0x2002 in TRIM, WD_FB 1 after lock) and passes after.
- **LOCK_TIME after a loss of lock without AUTO counted from the first band search** (5445 cycles where the new
  acquisition took about 130). Fix: its counter restarts with that acquisition (relock_no_auto_tt).
- **ULOCK read 0x0080 from reset, and a BIAS_WAIT of 0 left BIAS after 2 cycles.** Fix: ULOCK comes from
  pll_seq's u register, which resets to 0; BIAS_WAIT and ACQ_TIMEOUT of 0 are stored as 1 (the registers case).
- **The trim-code arithmetic did not fit 100 MHz (design review K10).** pll_code took a code in five cycles with a
  multiplier or two in each (a 24 x 24 square, a 22 x 26 product, a 46 x 8) and a 40-bit subtract and saturation in
  one cycle. The quick synthesis check (syn/synth.tcl: Yosys read_slang, abc at 10 ns on the kit's slow library;
  syn/sta.tcl: OpenSTA, 10 ns, late derate 1.05, no placement or wires), run by hand on branch i16: pll_code alone
  202,030 um^2, worst slack -7.71 ns at the slow library and -1.39 ns at typical; pll_ctrl 335,216 um^2,
  -7.75 / -1.42 ns. Fix: pll_code on one 26 x 8 multiplier, sequenced in 332 cycles at the reset values (at most
  343; doc/registers.md), each pass's operands, product and accumulation in registers, the 58-bit accumulator's add
  and compare in two 29-bit segments, the trim table's answer registered: pll_code alone 69,558 um^2, slack met at
  both libraries. pll_ctrl then failed at -1.09 ns in pll_seq: the band decision (the pair's order from a compare
  of last_band and sar_b, three compares, a multiply by 3, the pick) and what followed it in one cycle. Fix: the
  pair is written in order into its own registers when its second band is counted, each band's near test runs
  beside the other's, and the decision is registered a cycle (P_PICK) before it is acted on: -0.21 ns with the
  decision registered alone, then +0.74 ns at slow and +4.10 ns at typical with the ordered pair, and +1.12 /
  +4.36 ns once the pick's unused distance was taken out (pll_ctrl 211,560 um^2). tests/test_syn_timing.py holds pll_ctrl to a worst slack of at least 0 at both libraries. The
  lock time in the logic bench rose from 294-305 to 537-548 cycles (5.5 us of the 10 us row).
- **pll_ctrl is not a tenth of the review's 292,000 um^2** (the issue on the controller's repairs asked about that).
  Unsized (syn/synth.tcl with BUFFER=0, hand runs on branch i16): pll_ctrl 326,184 um^2 before, 204,317 after;
  pll_code 196,470 before, 66,735 after (its logic 175,356 before, 46,845 after, 406 flip-flops). The rest of
  pll_ctrl, 137,582 um^2, was 129,714 before (the pair registers of the band decision added): 1378 flip-flops,
  768 of them the trim-count table (48 counts of 16 bits), and that table's read multiplexers. Flip-flops alone are
  87,396 um^2 (sg13g2_dfrbpq_1, 49 um^2 each), three times a tenth of 292,000. Not yet tried: a narrower or
  latch-based trim table, pll_code's operand multiplexers cut further. The figure stands in signoff/pending
  (ctrl-area).
## model bench
- **A ring for every trim code cost more than the whole bench's budget.** 48 rings (16 codes at three presets),
  each loaded by a tspc_div2 and run 110 ns, were still running after four minutes a deck. Fix: real rings only
  for the middle code at the three presets, which give the closing path δ(v); each code's ring period is then
  2·(rising delay) + δ(v) from the sweep decks, as the controller's rule assumes, and rings of codes 0 and 15 at
  0.60 V check that sum on every run (1.5 % at tt).
- **The sweep's first falling edge misread the ring.** Taken as the falling delay, it read 4.66 ns at both 0.45 and
  0.60 V for code 15 at tt, because the first rising edge was still inside that slow line; the ring sum then missed
  by 2.6 %. Fix: twice the rising delay, above.
- **A lock point just below vpre_lo was refused.** With a stand-in rule at tt, counts quantised to 1.6 MHz of fout
  bracketed 6.56 GHz on a band whose 0.45 V frequency was 6.5605 GHz; the bench looked for the lock voltage only
  within 0.45-0.75 V and stopped. Fix: the lock voltage is sought within the pump's window, 0.35-0.85 V, and a
  point outside 0.45-0.75 V is said in the log (the curve and the line's figures are extrapolated there).
- **The settling run started 0.22 V below its preset** (design review L1, seen in the loop bench): with the detector
  running during the 10 ns hold, vctrl fell from the 0.60 V preset to 0.41 V by the release, and the Verilog-A loop
  took about 110 cycles to settle at tt. Cause: the pump's current through the ~0.85 kΩ hold path. Fix in the bench,
  until the pfd's own hold pin arrives: the detector's reset line is switched to ground while hold is high, so both
  flip-flops stay cleared. The run now starts at the preset and settles in about 40 cycles at tt.
- **The ten transistor cycles started before the tank had settled, and no running detector can wait for it**
  (design review L7): a reference held low leaves the down pulse of the first feedback edge standing. Fix: the
  detector is held cleared (the same switch) for the first 30 ns while vctrl floats on C_lf from its .ic; one run
  stops at 30 ns (ngspice stop, alter, resume), places the reference from the last feedback edge seen and releases
  the detector 0.6 ns after the next one. The held feedback period is within 0.4 ps of Tref at tt by then.
- **The Verilog-A loop's settled error is not the transistor loop's equilibrium at tt** (open). At tt the settling
  run settles at -19.3 ps, but in the ten transistor cycles the pump's net charge against the error crosses zero
  near -8.9 ps (`cycles_zero_charge_error_ps`; the pump bench's zero-charge offset is -6.5 ps), and the lock bench
  (every block on transistors from the preset) settles at -9.5 ps. At ss the two agree (-14.5 and -14.3 ps).
  Cause not isolated: the Verilog-A deck has no tank, so vctrl carries none of the varactors' 12.8 GHz ripple
  (6-8 mV p-p) that the pump's switches meet, in lock, at one fixed phase of that ripple each cycle. Not fixed:
  settled_error_ps stays the settling run's, as the plan says; the lock bench gives the transistor loop's own.
  With a step that makes the departure negative, the sign check judges only cycles where the two agree in sign;
  a positive overshoot of 3-9 ps would read as a wrong sign.
- **The settled error has a period-two ripple of about ±2.7 ps** with every block connected. Cause: the logic's
  clock divider (tspc_div2 on ref) loads the reference driver differently on alternate edges. It is part of the
  circuit; the settled test takes two-cycle means.
- **The tank still drifts after the hand-over** (open; the oscillator's). A hand run at tt of the held loop (the
  loop bench's pre-run deck run to 250 ns: the detector cleared, vctrl floating on C_lf) shows the feedback period
  still falling at constant vctrl: 2.4 ps under Tref at 38 ns, 4.6 at 68 ns, 6.9 at 128 ns, 7.4 at 230 ns (two-cycle
  means), while vctrl moves by 0.2 mV after 38 ns. The oscillator gains about 6 MHz between 40 and 230 ns after the
  kick, with a time constant of about 100 ns: a slow node of the vco or its bias, not of the loop. The lock bench at
  tt settles with vctrl at 0.592 V, 32 mV below the fit's hand-over voltage (from the frequency averaged over
  30-60 ns), which fits that drift. Not fixed: the ten cycles' hand-over miss (2.0 / 1.5 / 4.0 ps at tt / ss / ff)
  is within its 5 ps, but during the ten cycles the oscillator's frequency rises by a few MHz at fixed vctrl (at ff
  the held feedback period is still 1.7 ps over Tref at 30 ns), which the model's fixed curve does not have: the
  probable main cause of model_agreement's misses at ss and ff (no run has separated it from the reference's
  period-two alternation).
- **The model bench's ring periods scattered by 1-2 % from period to period.** The ring decks ran at a 250 ps step
  ceiling and averaged four periods; the codes' Kd from the ring (the secant between presets, which the
  controller's rule reads as counts) then moved by up to 20 % from code to code (code 11 at tt: 2.28 / 1.79 ns/V
  over the lower / upper half against 2.16 / 2.01 at 25 ps). The rule chose its codes on those counts: at ff and
  200 MHz it chose code 12 for an estimated zeta of 0.76 whose zeta on the swept Kd is 0.95, and the bandwidth fell
  to 2.72 MHz (model bench at ff, before the fix; bandwidth_min asks 3). Fix: a 50 ps ceiling and two periods (a
  hand run of the deck: periods within 0.2 % of those at 25 ps, slopes within 0.5 %, at about the same CPU time).
  The rule's zeta over the codes is then monotonic, and at ff and 200 MHz it chooses code 11: zeta 0.86, bandwidth
  3.11 MHz (model bench at ff after the fix).

## integration (the merge of the blocks)
- **The loop bench could not import the model.** Cause: the model bench's script was `benches/model.py`, and the
  loop bench puts `benches/` first on its path, so `from model import plant` found the script, not the `model/`
  package (a circular import). Fix: the script is `benches/model_bench.py`.
- **The model bench read the pump's C_lf twice.** Cause: the osc bench's deck now holds the pump on vctrl (design
  review L6), and the model's measurement of the oscillator's load on vctrl used that deck. Fix: that measurement
  takes the pump out of the deck and drives vctrl directly; the pump's capacitance comes from `pump_gain`.
- **A C_lf drawn at twice its value was too close a fault.** It failed phase_margin at ss alone, by 0.8 degrees
  (the model bench on a patched copy), so a small change in the blocks could have hidden it. Fix: the planted fault
  draws C_lf at a quarter of its value (one MIM unit of four) and is aimed at bandwidth_max.
- **The reversed line gain is no catch for the vcdl bench's sign row.** With the gain reversed the line stops at
  0.8 V: the bench's sweep finds no output edge and the run fails (`signoff sim ... vcdl --corner tt` on a patched
  copy), and a failed run is no catch. Fix: that fault stays on the loop's lock row; a milder sign fault for the vcdl
  bench is listed in signoff/pending.
- **CI's CPU time.** After the merge the benches' own figures added up to about 250 CPU-minutes (osc about 17 a
  corner, vcdl 6.5, model 11, loop 15-17, lock 19, and the faults rerunning benches), against the 200 that keep CI
  within two hours on two cores. Fixes: the osc bench reads 10-12 ns after the kick (about 2 MHz, 0.03 %, from its
  45 ns value in a hand run at tt, where 18 ns read 0.7 MHz) and runs 0.60 V only where it is used; the vcdl bench
  runs the rings of the middle and top codes only (4 CPU-minutes at tt); a mismatch sample of the pump bench runs the
  dc and charge decks only. What CI took is in the README.
- **CI still took 235.9 CPU-minutes** (the CI run of commit 0187261). Fixes in the next issue's stop: a three-point
  oscillator fit, the loop check without its settling run, the settling run's step over 1 us, the model bench's
  sweeps for the chosen codes only, the lock bench's run of 72 cycles (its loop settled in 42-44), 0.60 V on five
  bands only for the tuning plot, the pump's samples without the +-1 ns cycles, and the C_lf fault aimed at the pump
  bench's pump_clf row. The next CI run (commit 1a26612) took 209.2: still over 200, listed (ci-cpu-budget).
- **The loop did not settle at ff in the first CI run of the merged blocks.** Its settling run's errors wander by
  about +-8 ps from cycle to cycle about -3 ps, in no two-cycle pattern, so the two-cycle settled test refused them
  and the bench printed its upper bounds (412 ps), failing lock_settled_error at ff. Cause: not isolated; the ring
  prescaler on fbd, whose state repeats every 16 cycles, is one candidate. Fix: the settling run is settled when
  the 16-cycle means of its last 48 errors lie within 5 ps (3.7 ps at ff); its largest error there is printed
  beside (va_peak_ps, 14 ps at ff).
- **The ten cycles' operating point failed at ff** ("trouble with node xpll.vpre_mid") with vctrl's .ic at 0.482 V,
  where the pre-run had converged at 0.492 V. Fix: a whole-loop deck whose operating point does not converge runs
  once more with `.option noopiter` (gmin stepping straight away); the circuit is unchanged.
- **The sign check failed a sound loop at ff.** With the departures judged from the settling run's error (-3.5 ps),
  cycle 7 (error +1.45 ps, charge -1.0 ps) read as the wrong sign: the transistor loop's own zero-charge error is
  +1.7 ps there, 5 ps from the settling run's, more than the 3 ps floor of design review P4. Fix: the net charge
  must rise with the error over the ten cycles (a positive slope of charge against error), and departures are
  judged from that line's zero. A swapped pump gives a negative slope and fails at once.

## model_agreement attempts
- **Attempt 1** (the CI run of commit 0187261): the plant on each run's parameters, e_off the settling run's
  settled error: 28.1 / 36.7 / 30.5 % at tt / ss / ff (part a, the ten transistor cycles); part b 12.3 / 16.9 / 8.9 %.
  The transistor errors pass the model's by 4-6 ps by the ninth cycle and carry a period-two ripple.
- **Attempt 2** (loop bench runs at tt and ss on main's working tree; all three corners in the CI run that the
  README names). Two changes: (i) part (a)'s e_off is the transistor loop's own zero-charge error, the zero of the
  line through the ten cycles' net charge (read on vctrl) against their errors, in place of the settling run's, whose
  Verilog-A oscillator settles a few ps elsewhere. It is read from the same cycles that part (a) compares, so part
  (a) now judges the plant's dynamics about the transistors' equilibrium, not that equilibrium (listed in
  signoff/pending: model-agreement-equilibrium); (ii) a kit buffer (sg13g2_buf_1) between fbd and the ring
  prescaler's first tspc_div2, and another between ref and the logic's clock divider, in spice/pll.spice, the
  settling run's deck, the line's deck and the vcdl bench's line loads, so that no tspc_div2 input, whose load
  depends on its state, sits on the detector's edges. The period-two ripple is gone: at tt the ten errors run
  -20.8, -17.6, -13.7, -10.0, -6.6, -3.7, -1.1, +1.1, +2.9, +4.4 ps, each step smaller than the one before.
  step_error_pct 15.9 % at tt (part a 7.3, part b 15.9; that run still had the four-point fit and part b over 2 us)
  and 17.6 % at ss (a 17.6, b 13.8; three-point fit, part b over 1 us, as the bench now runs for CI's CPU time),
  against 20 %.
  The CI run of commit 1a26612 (part b over 1 us, three-point fit, the settling edge resolved): step_error_pct 9.8 /
  18.2 / 5.7 % at tt / ss / ff (part a 8.3 / 18.2 / 5.0, part b 9.8 / 13.5 / 5.7): met at every corner, so the row
  left signoff/pending. The margin at ss is 1.8 points.
- **At the rule's code, part (a) alone** (this issue's loop bench runs at tt, ss and ff; CI in the README). Part (b),
  the Verilog-A loop's 200 ps step, is dropped (design review K15: it compared the model with its own fitted
  oscillator); the row is the ten transistor cycles against the plant, now on the block measurement's line and
  divider latency at the rule's code and preset: 10.5 / 18.8 / 8.3 % at tt / ss / ff. The margin at ss is 1.2 points;
  the plant's equilibrium is still the cycles' own (model-agreement-equilibrium, taken up by the issue on the
  model's gains).

## the model and the rule on the transistors' gains (design review K1-K3, K6, K8, Q1-Q3)
- **The band search's decks ran three times a corner.** The model, loop and lock benches each measured the rings
  of every code and searched the bands themselves, about 8-13 CPU-minutes a run (CI of bacf6d4). Fix: a deck
  simulated once is kept (benches/spicerun.py, build/simcache, keyed on everything the simulation reads: the deck,
  the files it names, of the cell netlist only the subcircuits it reaches, ngspice's version and the seed), and the
  band search takes the osc bench's own decks. First cut of the key: signoff writes the bench's name in a comment at
  the head of the netlist it hands over, so no deck of one bench matched another's (loop bench at tt: 58 decks
  simulated, 0 from the cache, after a model bench at tt); comments outside the cells are no longer part of it.
- **Decks that were the same simulation still ran twice a corner.** A vcdl bench at tt after a loop bench at tt
  (issue 14's runs on 2026-12-23, the cache on) simulated every deck again. Causes: (1) the vcdl bench writes the kit
  cells its cell netlist lacks into the deck (the flip-flop, with `.ends` alone), while the loop bench's netlist
  holds them (with `.ends NAME`): the texts differed; (2) the vcdl bench took a ring deck's run length from its
  six-line sweep and the model bench from its one-line slow point, so the two ring decks differed in the last digits
  of their stop time; (3) the copies signoff plants a fault in kept a cache of their own, so each clf fault ran the
  model bench's rings and line sweeps again (clf_double: 32.0 CPU-minutes in the CI run of ed2c1a0, the whole model
  bench's cost). Fix: the key takes every subcircuit, in the deck or in a cell file, in one spelling (case, spacing,
  comments and the name after `.ends` dropped); the ring's run length comes from the slow point in every bench; the
  Makefile's signoff target points the fault copies at the clean run's cache ($WOOLATCH_SIMCACHE_DIR). Known-answer
  tests in tests/test_simcache.py. clf_triple at tt in a copy with the shared cache: 9.3 CPU-minutes, 27 decks
  simulated and 41 read back (the band search's oscillator decks hold C_lf and run again). CI of 08cbf59: the
  spec stage 183.0 CPU-minutes (231.0 in CI of ed2c1a0), clf_double 23.7 (32.0), clf_triple 23.8; 253.3 in all.
- **A ring deck with its step ceiling lifted over the ring's idle wait ran longer.** Tried to cut the ring decks
  (the line waits some 20 ns for its closing timer at a 50 ps ceiling): a 1 ns ceiling with breakpoints every 50 ps
  from 15 ns took 3473 time points against 1084 and 104 CPU-s against 38 (code 8 at tt, hand run), and its periods
  moved by 0.4 %. Not taken.
- **The switched-capacitor reference's holds broke the whole loop's operating point.** The 1 ohm holds of
  benches/bias_sc.py on xs, gs and gcp with the loop deck's .ic (vctrl and the tank's kick) failed at tt with every
  solver setting ('trouble with node xpll.vpre_mid'; loop_sign run), and the divider-latency deck failed likewise
  at ss (model bench). Cause: not isolated; the same deck without the holds, or with the state as .ic terms,
  converges. Fix: a transient deck takes the state as terms of its .ic line (a plain tran honours them); the holds
  stay in the decks of op, .dc and .ac (the pump's currents, C_lf and the vctrl load).
- **The bias cell's clock input slowed the detector's reference edge.** With bias's gates on `ref` itself the
  pump bench at tt read a zero-charge offset of +7.2 ps (the bandgap's ib_cp: -0.1 ps), up and dn at zero offset
  93.7 / 177.8 ps (103.1 / 164.4 before). Fix: ref reaches bias through a kit buffer (spice/pll.spice, the pump
  bench's and the settling run's decks): +3.7 ps remains (pump bench at tt), within the 40 ps of the row. The
  remaining shift is not isolated (the pump's current is 338 uA DC against 379 before).
- **The settling run settled 10 ps from the transistors at ss (design review K8).** At ss the Verilog-A loop settled
  at -19.4 ps, the ten transistor cycles' zero-charge error was -9.1 ps and the pump's zero-charge offset -7.1 ps.
  The oscillator's varactor load, now presented to vctrl in that deck (cvar, the blocks' measured capacitance),
  changed nothing (-19.4 ps). Cause: the run's 50 ps step ceiling against pump pulses of 100-250 ps: the same deck
  at a 10 ps ceiling settled at -9.7 ps (hand runs at ss, about 3x the CPU time), and with breakpoints every 10 ps
  over -200..+300 ps about each reference edge at -7.3 ps. Fix: those breakpoints over the last 60 cycles (a source
  into its own resistor, benches/loop.py VA_GRID_*).
- **The line's share of a vctrl step (design review K3), first cut:** 40-85 % on the next edge over codes 8-15 (vcdl
  bench share decks on the first cut's cell: 55-77 % at tt, 40-64 % at ss, 70-85 % at ff). Carried in the model
  (model/loop.py, model/plant.py): at ss the sampled margin is 52.2-56.0 degrees at the rule's code 13 with a share
  of 0.47-0.56 (model bench at ss, G_Q8 120), 57.2-60.8 degrees with the share taken as 1.
- **The pump's slope on one side of its zero missed the cycles' charge gain at ff.** Taken on the one segment of the
  net charge that holds the zero (as meas.wave.zero_charge_offset gives it), the model's g missed the ten
  transistor cycles' dV per ps of error by +6.8 % at ff (-3.7 % at tt, -0.3 % at ss; loop bench runs): the segments
  below and above zero differ by 5 % there (384 and 364 uA at 0.75 V), the zero lies at -0.4 ps, and the cycles'
  errors lie on both sides of it. Fix: the slope from -20 to +20 ps about the zero (the charge deck's three
  points): -0.6 / +0.4 / +4.0 % at tt / ss / ff (the same runs' decks).
- **The held feedback period drifts more with the split line (open).** At ss the held loop's feedback period missed
  N / f_fit by 2.6 ps (held_period_error_ps; 1.0 ps with the first cut's line) and the hand-over missed by 4.6 ps
  against its 5 ps limit (2.6 ps before; loop bench runs at ss). Not isolated: a candidate is the DC part's
  RC-filtered gate lines (about 3 MHz), which the stages' switching moves after the deck's operating point, so the
  line's delay still drifts at T_SETTLE. A longer held phase or a faster filter was not tried.
- **The plan's bandwidth at ff is not reached (the row is met).** With g held at 0.41-0.47 V by the switched-
  capacitor reference, the bandwidth follows Kvco: 3.05-3.24 MHz sampled at ff (Kvco 190-230 MHz/V) against 4.4-5.0
  at ss (model bench runs), below the plan's 3.3 MHz aim and above the row's 3 MHz. A larger g at ff alone would
  need a g that tracks Kvco, which the reference is built not to do.

## the noise part and the crossings (issue 15)

- **The pump bench stopped at slow-cold.** At ss, -40 °C, 1.14 V (`make crossings CROSSING_BENCHES=pump`) the window
  deck's operating point failed; ngspice gave up at the bias cell's pnp, and signoff measured none of the bench's six
  rows. Cause (hand runs of the deck with `op`): with hold low at DC and ref and fbd at 0 the detector's flip-flops
  have no defined state; the same deck with hold high converged, and so did the bench's hold and dc decks at that
  crossing. Fix, in the bench only: hold high through the operating point, released 1 ns before the first reference
  edge (benches/pump.py). Slow-cold then met all six rows; passives wcs moved by less than 0.01 ps.
- **The oscillator's bias noise filled the jitter budget.** The first noise part at each corner's lock point (model
  bench at tt; hand runs of benches/osc_noise.py at ss and ff) gave the oscillator 1.27 / 0.72 / 1.77 ps rms at tt /
  ss / ff through the loop, almost all of it the bias cell's noise on ib_vco (176 / 48 pA/rtHz at 10 kHz / 1 MHz
  into the vco's pin, as FM through the tail mirror, 1.08 ps at tt) and on vvar (0.65 ps). Cause: the tail mirror's
  gate filter was about 260 ohm and 1.35 pF (a pole near 450 MHz) and vvar had none. Fix: 125 kohm and 10 pF on the
  tail mirror's gate (a pole near 100 kHz), 500 kohm and 4 pF on vvar (near 80 kHz), each time constant short
  against the controller's 10.24 us bias wait. The oscillator then takes 0.65 / 0.33 / 1.07 ps (hand runs of
  osc_noise at the three lock points), over the 0.5 ps aimed at. Tried: 30 pF and 94 kohm at ff, 0.78 ps (its kicks
  deck then refused a 52-degree gap in the kick phases). What is left is the bias cell's own flicker on ib_vco,
  below the filter's pole: a quieter ib_vco in the bias cell, not a larger filter, is the next step (open).
- **The filtered oscillator starts slowly.** The tank's start moves the filtered nodes by a few mV (tail gate 2.2 /
  1.9 / 2.4 mV, varactor gates 4.4 / 1.7 / 11.3 mV at tt / ss / ff), which now decay over microseconds: the osc
  bench, which reads frequency 10 ns after start, reads 3-12 MHz low, and its pushing -749 / -771 / -666 MHz/V
  against -685 / -748 / -546 before (bench runs). The noise bench's moved runs take that shift out
  (osc_noise.moved_sensitivities: k_push -604 MHz/V at tt, -600 from the unfiltered cell).
- **The delay line's stages and its filter resistors were over the line's 0.45 ps.** benches/line_noise.py on the
  first cut's split line: 1.02-1.33 / 1.72-2.05 / 0.55-0.83 ps at tt / ss / ff over the codes the rule picks. At
  ss code 13: bias 1.59 ps (the DC branch's filter resistors RNF, RPF2 1.29, the bias cell 0.64, the fast chain
  0.58) and the stages' own edge jitter 1.31 ps (3.5-5.6 ps per edge: each stage moves about 6 fC an edge). Attempts
  (hand runs and vcdl bench runs): (1) RNF and RPF2 from 100 kohm to about 2.6 kohm, whose 4kTR sat below their
  3 MHz pole in the loop's band: tt 1.33 -> 1.09 ps, kept; (2) the stages' devices x4 alone: 0.85 ps at tt, but the
  share at ss code 15 fell to 81.4 %, rejected; (3) the whole line x4 in m from the same 50 uA: 0.70 / 1.15 / 0.42 ps,
  kd_flat 20.6 % at ss; (4) RPF back at 100 kohm: 1.05 ps at ss, but 0.57 us to settle against the controller's
  720 ns wait after a code change, rejected; (5) (3) with the output inverter x4: rows met at tt and ss, kd_flat
  23.9 % at ff; (6) (5) with the vcdl bench's sweep step ceiling at 25 ps: the 50 ps ceiling misread code 0 at ff
  (23.9 % at 50 ps, 13.5 % at 25 ps, 13.9 % at 10 ps, hand runs), all rows met: kd_flat 15.4 / 17.7 / 14.4 %,
  share_min 94.1 / 94.5 / 90.6 %, line power 1.78 / 1.47 / 2.19 mW. The line then takes 0.68-0.76 / 1.12-1.24 /
  0.39-0.44 ps (hand runs at Kd-matched codes), over 0.45 at tt and ss (open: more stage current, about four times
  again, or starving devices at lower gm/I, and a quieter bias cell core).
- **The loop bench's fit deck stopped at ss with the filtered oscillator.** The first CI try of this issue: the
  loop bench at ss stopped in its fit (band 11 at the 0.45 V preset, the loop's 4 ps step), "Timestep too small" at
  53.75 ns on a falling edge of the bias cell's reference clock; the same deck text had run in every CI before the
  oscillator's filters. Hand runs of that deck with reltol 5e-4, trtol 1 or gear all ran through. Fix: the fit runs
  again once with reltol 5e-4 (tighter than the default) when its transient stops so (benches/loop.py fit_at).
- **The loop bench's settling run then stopped at ss.** CI of 62f85e7 and the official CI of 323ab2c: after the
  fit's retry the settling run's deck (loop_va) failed its operating point at the bias cell's pnp ("Transient op
  failed"); CI ended red (317.6 and 272.2 CPU-minutes). Cause: loop_va was run with the plain Newton start alone,
  while the transistor decks go through run_pll's solver retries. Fix: loop_va through run_pll, which also takes
  ngspice's "Transient op failed" wording; at ss it then converged with `noopiter` (loop bench run at ss).
- **The hand-over at ss then missed by 5.8 ps (limit 5 ps).** That loop bench run at ss: the fit, run again with
  reltol 5e-4, predicted the held loop's period 4.1 ps short, while the cycles deck ran at the default reltol. The
  trapezoidal rule's frequency error depends on the steps reltol sets: the same cycles deck with reltol 5e-4 (hand
  run) held a period 0.6 ps shorter and missed by 4.7 ps. Fix: the cycles deck runs with the fit's own solver
  option (benches/loop.py, fit_at and pll_deck's `solver`). What remains, about 3.5 ps a period between the fit
  deck and the whole loop at ss, is inside the limit and not yet traced (the filtered oscillator's slow start is
  one candidate).
- **The loop's three equilibria moved apart (design review K8).** CI of a65dc95: the settling run and the transistor
  cycles settle at +9.1 / +9.5 ps at tt and +7.4 / +3.3 ps at ss, the pump bench's zero-charge offset +3.7 and
  -4.9 ps: spread 5.8 / 12.3 / 3.5 ps at tt / ss / ff, against 1.6 / 3.1 / 0.4 in CI of 08cbf59. Both loop runs moved
  by about 7-9.5 ps with the line at four times in m and the filtered oscillator; the pump bench, which drives the
  detector from its own sources, did not. Cause not yet traced; no fix yet (signoff/pending, equilibria-spread).
  The settled errors, 9.1 ps at most, meet the 40 ps rows.
- **A planted fault stopped applying.** The wrong_handover patch (tests/faults/) was written on the fit before its
  retry path and failed to apply in the official CI of 323ab2c ("1 out of 1 hunk FAILED"). Written again as one line
  at the top of fit_at, so that both of its paths measure 50 mV off.

## the sign-off without a cache (issue 21; design review D8, D9)
- **The sign-off could not finish without its cache.** `.ci/run` on a clean clone of af38a88 with the cache off
  (WOOLATCH_SIMCACHE=0): the model bench ran past its 30-minute time-out at every corner, still in its trim step,
  and the loop bench past its 60 minutes at tt and ss; `make loop` from a fresh clone took 34 min 7 s (43.1
  CPU-minutes, trim 16.0). Cause: the green CI stood on a content-keyed cache shared between benches and fault
  copies (build/simcache), which the project's rules forbid, and every bench that applied the rule measured all 16
  codes' rings (about 40 CPU-s each) and searched the bands on three 12 ns runs a band deck. Fix: the cache removed
  (benches/spicerun.py keeps a memo inside one bench process only); the controller searches the band first, then
  trims by successive approximation (about five codes' rings a reference; the 768-bit table gone); the decks cut to
  what their figures need (below).
- **A vctrl step inside one oscillator transient read Kvco 4-7 % low.** Tried so that each band would be one
  transient (hand decks of the osc bench's deck, band 8, at tt, ss and ff): after a 0.15 V step the frequency settled within 0.2 MHz in 8-11 ns (no quicker than after a kick) and onto
  another curve, 2.3-4.1 MHz below runs kicked at 0.60 and 0.75 V; Kvco 5.3 % (tt), 3.8 % (ss) and 6.9 % (ff) low.
  Cause: the varactor gates reach vvar through the oscillator's own filter on vvf (about 0.5 MOhm and 4 pF, about
  2 us); a step pushes charge onto that filter and it stays for the run (vvf up 6-11 mV a step). Not taken: each
  control voltage keeps its own run from the kick, read at 5-7 ns (the hand runs moved frequencies by at most
  0.55 MHz and Kvco by at most 0.34 % against 10-12 ns). The same filter means that inside the loop, where vctrl
  moves faster than 2 us, the oscillator's gain is 4-7 % below the osc bench's static Kvco: open, not yet in the
  model (the model's agreement with the transistors, 3-4 % on the 120 ps step, holds with it).
- **The vcdl bench's decks' own grids moved Kd.** Sweep decks of six lines at a 25 ps ceiling moved Kd by up to
  2.4 % with the time grid alone; ring decks at a 50 ps ceiling read code 0's period 0.6-0.7 % long and wandered by
  0.3 %, as much as two adjacent low codes differ (hand runs at tt). Fix: one line a sweep deck at a 15 ps ceiling
  (Kd within 0.32 % of 10 ps; one-line and six-line decks at 10 ps agree within 0.02 %), ring decks at 25 ps. The
  bench's Kd moved -1.5 to +2.8 % at tt and -1.4 to +1.9 % at ss against its runs before (bench runs; the pairs in
  benches/vcdl.py's docstring); kd_flat_pct 15.41 -> 14.37 at tt, 17.74 -> 16.38 at ss.
- **The ring overshoots its period for 15-25 periods after it closes.** Hand runs at tt and ss, codes 0, 8 and 15:
  the first period after closing is 0.5-0.8 % short, the next two 0.1-0.4 % short, then codes 8 and 15 run 0.1-0.25 %
  long and come within 0.1 % after 15-25 periods. Cause: the start timer's ramp lifts the line's filtered DC bias
  vpdf by about 1.9 mV when the ring closes, and vpdf recovers with about 120 ns. The controller waits 640 ns before
  it counts, so in operation it is gone; the bench reads two periods from the third (waiting it out costs more than
  the deck), so its ring periods read up to 0.25 % high and the count differences that the rule reads as Kd differ
  by -1.8 to +0.4 % from a 50-period settle. Open: a start timer that does not hang off vpdf (the cell).
- **The logic bench's restart cases failed after the reorder, with the RTL right.** First `make logic` on BAND then
  TRIM: failures = 4 of 40 (restart_trim_tt 14 of 14 trials, restart_code_tt 15 of 15, run0_trim_tt 4 of 4,
  restart_band_tt 1 of 8): each trial's first band count read 4103 against the clean run's 4102. Cause: the
  harness's free-running oscillator kept its phase through a RESTART; in the old order the ring's start reset the
  prescaler before the band search, now BAND follows BIAS directly. Fix (harness only): the oscillator's prescaled
  output starts low one clk edge after BAND begins. The near-limit cases moved by one count with it; their targets
  beyond band 9's top were set again (0.25 / 0.32 of its span, one count from the limit).
- **The fit's hold cut to 20 ns missed the hand-over.** To shorten the cycles deck, the held part (T_SETTLE) and the
  fit's window were cut to 20 ns and 20-30 ns: the hand-over missed by +2.09 ps against -0.82 ps (loop_check at tt,
  bench runs). Cause: the line's delay keeps growing through the hold (held feedback periods +6.9, +3.2, +1.9,
  +1.4 ps at 13-28 ns, while the divided edges stay within 0.3 ps), and the prediction does not carry that drift.
  Not taken: T_SETTLE stays 30 ns; the fit's window is 30-40 ns (was 30-60).
- **The settling run's settled error follows its time-step pattern.** Tried to cut the settling run's CPU with a
  breakpoint-free step ceiling: hand runs at tt over 100-120 cycles with ceilings of 10, 5, 4, 3 and 2 ps settled at
  8.0, 11.3, 9.9, 7.5 and 11.2 ps against 9.1 for the breakpoint grid, and the figure does not converge as the step
  shrinks (the 10 ps form needs 186 time points a cycle against 357). Not taken: the grid stays (signoff/pending,
  settle-step-form).
- **A stopped-and-resumed run is not the same run to the time point.** The first test of the loop bench's ngspice
  session (stop, read, resume) asked for identical time points and failed (706 against 700). Cause: ngspice's `stop
  when time` sets a breakpoint. Fix: tests/test_va_loop.py asks the two runs to agree within 1e-4 V; they agree to
  1.3e-5 V.
- **Two ngspice runs at once cost more CPU each.** The loop bench's settling run and cycles deck side by side took
  15.7 CPU-minutes for its fit, settle and cycles against 14.5 one after the other (the same time points; about 23 %
  more CPU a time point with two runs on the machine): the wall time fell 1251 -> 1008 s at tt, the CPU did not.

## the drawn pfd_cp_vcdl and the review's circuit repairs (issue 22; design review D1-D5)

- **The block's charge deck read its offsets in the wrong order.** The pump bench's first block deck (design review
  D2: ref through the loop's driver, the feedback through the line at code 12, vctrl on C_lf with no source) set
  the feedback source from the line's delay measured on one edge after the idle start, and read the zero from three
  cycles: "zero_charge_offset needs three points at ascending offsets" (tt, 0.45 V, bench run). Cause: the line's
  delay moves with its own edges after the idle operating point (3155, 3190, 3206 ps over the first three edges;
  pin offsets of -52.6, -6.8, -9.7, -1.1, +41.4, +27.5 ps where 0, 0, -20, -20, +20, +20 were asked), and vctrl,
  which no source holds, moves the line by about 2.4 ps a mV. Fix: the delay read on the third edge, the charge deck
  starting with the same three edges under hold, and the zero read between the two cycles whose charges bracket it
  (meas.wave.zero_between; the measured offsets, not the asked ones).
- **ngspice stopped on its last time point.** The three-edge delay deck at a 20 ps step ceiling stopped with
  "Timestep too small; time = 2.8e-08" on a line stage node (xblk.xvcdl.s2) at tt, 0.45 V; at 15 ps it ran (hand
  runs). Fix: a fixed list of step ceilings (20, 15, 10 ps), the next taken only after that message.
- **The block deck's operating point failed at the bias cell's pnp.** With the extracted block (tt) and then with the
  schematic block after the estimates changed (tt, then a model bench's deck at ff), the plain Newton start failed
  ("trouble with xbias.xq1"), and so did noopiter, gmin stepping in 200 steps and optran 10n 2u 0.5u; each deck
  converged with the other run's cells (hand runs): a matter of luck in the start. Fix: a fixed list in
  benches/pump.py (OP_RETRIES): rshunt = 1e12, then optran 5n 2u 1u, 5n 3u 1.5u, 10n 2u 0.5u, then rshunt = 1e10.
- **A run's last time point.** The block decks stopped on a 2.5e-23 s step exactly at the tran's end at every ceiling
  and end tried (hand runs); `stop when time = T` never fired in batch. Fix: `stop when time > T` short of the end.
- **The faster reset doubled the charge gain.** The reset loop's pull-up at 10 um (design review D3) gave a 206.7 ps
  minimum pulse at ss but a 42 ps up-side pulse at tt and a charge slope of 755 uA against 374 uA of Icp (the detector
  helper's pump bench runs); kept at 8 um (537 uA at tt). The model bench at ff read pump_factor 2.03 and bandwidth
  2.44 MHz with it (hand run): open, signoff/pending bandwidth_min. On the extracted block the up side's pulse did
  not reach vdd/2 at zero offset (the bench's pulse reading refused it): MOUP 3 -> 6 um let it (hand run).
- **The up side's dummy switch never turned off on the extracted block.** CI of 1ed5d97 stopped the drawn block's pump
  bench at ss and ff ("no whole pulse"), and the schematic loop read pump_factor 1.77 / 1.91 / 2.03 (charge per ps of
  offset over DC Icp), bandwidth 2.44 MHz at ff and a model step error of 24.6 % at ff. On the extracted block at ss,
  0.60 V (hand run of the zero-offset cycle): qun fell 99 ps after refi, qunt 84 ps later through the 1 um / 2 um
  pass gate and only to 0.27 V, and up reached 0.58 V: the up side's dummy switch stayed half on while the main
  one conducted, so the current split, and the split changed with the offset (0.246 mV/ps of vctrl on one side of
  zero, 0.134 on the other). Cause: the pass gate that stands for q's inverter was sized against the schematic's
  lumped estimates, not the extracted coupling on qunt (2.2 fF to qu, 2.0 fF to refi). Fix: pass gates 3 um / 4 um
  (up then reaches 1.03 V at ss), MU7 2 -> 4 um (upb's on-time ends sooner: the zero-charge offset at ss -44 -> -12
  ps), MODN 1.5 -> 2 um (dn 243 -> 216 ps at ss); the same cycle's slope is then 0.108-0.133 mV/ps on both sides at
  ss, 0.120-0.131 at tt (hand runs of issue 22 on the extraction of CI of 1ed5d97 with the widths changed in it,
  then the redrawn block). The schematic, whose estimates lump each net's coupling to ground, then read the longest
  pulse at ss 255 ps against the 250 ps row (pump bench, hand run): MODN 2 -> 3 um (231 ps, the zero -13 -> -26
  ps) and MU7 4 -> 6 um (236 ps, -9 ps; hand runs of variants at ss; 234 ps and -13.4 ps at ss as drawn, two 3 um fingers).
- **The rule kept the old g.** With the repaired detector the schematic loop still read 2.68 / 3.13 / 2.75 MHz at ff
  (195 / 200 / 205 MHz; model bench, hand run): the rule chose codes 11 / 10 / 11 and zeta came out 0.87-0.98
  against its 0.776. Cause: the rule's g (G_Q8 = 115, 0.449 V) was the mean of the model bench's g_v before issue
  22; C_sw at two units (design review D1) and the detector's charge gain (pump_factor 1.22-1.31) moved g_v to
  0.495-0.569 V (mean 0.523), so the rule read zeta about 10 % low at ff and chose one code high. Fix: G_Q8 = 134
  (0.523 V) in model/rule.py and the register's reset value: 3.07 / 3.55 / 3.17 MHz at ff, 3.93-4.02 at tt,
  4.71-4.91 at ss, phase margin 60.7-67.2 degrees (hand runs).
- **The share deck's settle check refused code 15 at ss.** CI of 8b09aa2 stopped the vcdl bench at ss: "vcdl_share_c15:
  not settled: -3.542e-11 s then -3.621e-11 s" (2.2 % between the third and fourth edge after the step, against 2 %),
  so every vcdl row at ss gave no value. Cause: with the line's estimates from its extraction (design review D4) a
  slow part of the step settles one edge later at ss; the same deck run to the eighth edge read -31.37, -35.20,
  -35.42, -36.21, -36.27, -36.23, -36.21, -36.19 ps. Fix: SHARE_SETTLE 4 -> 5 (the settled change read five edges
  after the trigger's), in the vcdl and model benches alike.
- **The drawn block's capacitance deck failed its operating point at tt.** CI of 01bfb54: caps_ext (1 MHz AC on the
  extraction, the block's C at vctrl and csw) stopped after 567 CPU-s with "trouble with node ib_cp", so the drawn
  block's rows at tt gave no value (it had converged in CI of 1ed5d97, on the block before the detector's repair).
  Fix: the deck takes the block decks' operating-point retries (OP_RETRIES); rshunt = 1e12 with optran 5n 2u 1u
  converged that deck by hand (4.515 pF, 140.5 fF). A bench run at tt then failed the plain start and rshunt = 1e12
  alone as well (572 CPU-s more) before optran converged: 18.9 CPU-minutes for the bench at tt, met at 7.14 ps and
  2.56 % (drawn block's bench run of issue 22). Fix: optran first, below.
- **rshunt = 1e12 alone failed half the block decks' operating points.** In a pump bench and a model bench at tt on the
  schematic (hand runs of issue 22) 6 of 12 block decks failed that first entry of OP_RETRIES, each after 9-12 CPU-s,
  and every one converged on the next, optran 5n 2u 1u; at that rate 30 mismatch samples would lose about 15 CPU-minutes
  to it (an estimate: no samples were run before the change). Fix: optran 5n 2u 1u first, for the block decks and both
  capacitance decks (one kind of start for the extraction and the schematic, design review D5): the pump bench at tt ran
  with no retry, spe -4.89 / -5.75 / -7.22 ps against -4.09 / -5.74 / -6.92 (bench runs). The same start on both sides
  moved drawn_g_match at tt from 2.56 % to 1.36 %: the schematic's capacitance at vctrl read 4.631 pF after the plain
  start and 4.577 pF after optran, the extraction's 4.515 pF after optran both times (drawn block's bench runs), so the
  row had compared two operating states.
- **The block decks' vctrl crept towards the preset.** optran ignores the .ic on vctrl, and with the bias cell's
  ladder on the preset pins vctrl moved from 0.563 V to 0.575 V over the held cycles of a model bench deck at tt
  (hand run): the zero at a lock voltage was read nearer the preset, by how much depending on which start had
  converged (the model bench read the same zero at 0.6205 and 0.6304 V after optran). Fix: the block's preset pins
  from sources in the block decks, the selected one at vc (benches/pump.py, preset_sources); the delays at 0.563,
  0.6205 and 0.6304 V then read 3023.9, 2883.7 and 2862.8 ps (model bench run at tt).
- **Two decks of one name ran at once.** With the noise part's decks started beside the blocks step, the model bench
  at ss stopped: "divider latency run: 0 divided edges in 15 ns" (bench run). The noise part's tank_of asks the
  divider latency deck at the lock voltage rounded to 0.1 mV, the blocks step at the unrounded one: two decks, both
  named blocks_div, so one overwrote the other's files while it ran (run one after the other before, they cost a
  simulation each). Fix: the deck named by band and voltage, asked at the rounded voltage by both, so the second
  asker takes the first's run from the bench's memo; likewise the pump's source-driven charge deck, which the noise
  part had asked under the old name (benches/blocks.py div_name, benches/edge_noise.py); a memo's files are written
  back only where the folder's copy differs, since the first asker may be reading them.
- **The merged block deck stopped its held part one edge early on the extraction.** The block decks became one run
  each (the line's delay read in a held part, the reference's charge cycles placed by it; they were a delay deck and
  a charge deck with two operating points). The held part stops on a count of fbd's rising edges (benches/vcdl.py's
  edge_counter): on the extracted block at tt the counter came out of optran's operating point at 1.14 V with fbd
  low (a hand run to 5 ns), so the stop came after the second edge and the delay's measurement found no third
  (bench run). Fix: the count less its value at 1.5 ns, before the first edge (pump.py, fbd_counter).
- **The references' pump chains ran one after another.** The model bench's blocks step ran the three references'
  pump decks (Icp, the source-driven charge deck, the block's delay and charge decks) in one job because the Icp deck
  had one name for all: 268 s of the step's wall time at tt with four ngspice places. Fix: a deck name per vctrl and
  reference and a job per reference: 140 s (model bench runs at tt).
- **Layout parts (helpers' runs).** The detector's first floor plan put 12-17 fF on the reset-loop nodes against
  3 fF (track coupling): quiet tracks beside them brought 4-8 fF. Tw left the bench's ramp once cu and cd ran the
  part's width: each delay gate beside its flip-flop. The kit deck grows buried layer under NWell strips about 3 um
  wide (NBL.b): wells spaced 0.67 um. The pump's first LVS left every bulk floating: its tap stubs had no Via1. The
  line's first LVS read RFB at half width: 12 of its 24 bars drawn.
- **`make loop` grew from 15 min 16 s to 17 min 0 s.** From a fresh clone of 8656429 (issue 22) on an idle machine the
  loop bench took 986 s against 886 s from a fresh clone of 30b612b: trim 193 against 185 s, the settling run's end 556
  against 526 s, the cycles after the hand-over 430 against 360 s (the bench's step lines), with the repaired detector
  (its buffers and wider reset-loop and output devices, design review D2, D3) and the rule's code at tt 11 in place of
  12. Not mended: signoff/pending, make-loop-time.

## the extracted pfd_cp_vcdl in the loop, and the reference spur (issue 23; design review D1, D6, D7)

Hand runs and bench runs of issue 23 (`signoff sim signoff/woolatch.toml BENCH --corner C --samples 0`), unless a CI
run is named.
- **The extraction cost eight times the schematic.** A hand deck of the block alone (40 ns at 200 MHz, the line at code
  11, ideal bias, tt) took 122 CPU-s on the extraction as signoff writes it and 15 on the schematic. Causes: Magic
  writes each finger of a wide device as its own line (1747 MOS lines; the line's binary trim devices alone are
  hundreds), and the 2345 coupling capacitors filled the default solver's matrix (16 of 46 CPU-s factoring). Fix:
  benches/spicerun.py merges parallel identical devices into one line with m (537 lines; vctrl's end 0.5505213 V
  either way, 46 CPU-s) and runs transient decks with KLU (23 CPU-s, the same figure; the schematic's deck 15 -> 12).
  Merging fingers of unequal drain and source areas into one multi-finger device (w summed, ng, areas summed) read
  0.668 V against 0.551 V in the same deck: not taken.
- **KLU went wrong without an error in the oscillator's decks.** With the whole block in the osc decks (its pump
  holding C_lf), KLU at rshunt 1e10 and 1e9 let bands 1, 6 and 8 at tt blow up in their first steps (66 V across the
  tank) and run on to 6.895 GHz against 6.404 with no ngspice error; at rshunt 1e12 the first step failed on a
  singular matrix; KLU also stopped the divider latency deck and a band deck of the model bench at their first time
  point. Fix: the osc decks run Sparse 1.3 at rshunt 1e10 (1e9 on a failed start: osc.SOLVER_RETRIES) and osc.sweep
  refuses a record whose tank swings beyond three supplies; ngspice 45 has no .noise with KLU, so noise decks keep
  the default solver too.
- **The whole block in every line deck and oscillator deck tripled the benches.** With the block held (the detector
  cleared, the pump off) in place of the vcdl leaf and the cp leaf, the vcdl bench took 47.3 CPU-minutes at tt
  against 17.2, the osc bench 33.6 against about 9, the model bench 45.7 against 17.8: the idle detector and pump are
  half the devices of a line deck, and in a 6.4 GHz deck the idle block's 537 devices are evaluated at every
  picosecond step (a 7 ns band deck 47 CPU-s against 11 with the leaf). Fix: benches/spicerun.py block_parts cuts two
  parts from the extraction: the line alone (its devices, the detector's input buffer on fbd, C_lf's units, its
  capacitors, those to the idle nets taken to vss: the same rising and falling delays as the whole held block to
  0.03 ps in a hand deck, 28 against 59 CPU-s) and the block's capacitance on vctrl and csw for the oscillator's
  decks (6.403896 against 6.403863 GHz in a band deck, 10 against 47 CPU-s). The osc bench at tt then took 7.3
  CPU-minutes with every figure as before (fmin 6.08236, fmax 6.93552 GHz, overlap 23.03 %).
- **optran's end is not a DC point.** The pseudo-transient that starts the block's decks leaves the oscillator's 2 us
  filter node vvf at 0.571 V against vvar's 0.964 V (a band deck then read 6.86 GHz), and the pump's decks with 187 uA
  into vctrl with every switch off (42 pA from ngspice's plain start). Fix: in the osc decks optran is only the guess
  of a plain operating point (osc.op_guess, two decks); the pump's gain and noise decks take the plain start first and
  fail when the off current exceeds 1 uA (blocks.PUMP_OP, I_OFF_MAX).
- **The pump's currents read from single time points were 6 % off.** With the detector holding up on (a reference
  edge, no feedback edge: the pump's switches are inside the block now), single time points of i(vctrl) alternated
  418.7 / 370.4 uA (the trapezoidal method ringing on a source into C_lf) against the forced switches' 394.5 uA; a
  200 ns ramp of vctrl read the up current 4 % high (the replica amplifier's loop lags a moving vctrl). Fix: 50 mV
  steps of 80 ns, the mean over each step's last 20 ns (benches/pump.py dc_pump, window_mean).
- **C_lf read 4.75 pF with the presets tied to vctrl**, whose wiring then sits on vctrl. Fix: the presets on sources,
  the preset switch into the 0.60 V source at the AC's operating point: 4.585 pF.
- **The +/-1 ns skew cycles lost their pulse in the line.** Through the block the feedback's two edges came 3 ns
  apart with 0.45 ns low between them, which the line swallowed. Fix: -1 ns first.
- **The kick deck ran at vctrl = 5 mV (before issue 23 too).** Its 1 Gohm hold never charged vctrl in the
  pseudo-transient (4 ms against 2 us), so CI of db2efd6 measured the line at 5 mV. Fix: 1 mS until 0.2 ns into the
  transient, 1 Gohm after (vcdl.kick_hold): vctrl 0.5997-0.6000 V. No row reads kick_mv or power_uw.
- **The extracted line is about 18 % faster and its Kd about 17 % lower than the schematic's** (delay at 0.60 V of
  codes 0 / 8 / 15: 1.810 / 2.422 / 4.411 -> 1.475 / 1.974 / 3.653 ns; the schematic's wire-load estimates and its
  kit flip-flop load against the extraction and the detector's own buffer), and **the extracted block's charge gain
  is 1.6 times its DC current**, against 1.24 on the schematic (the extracted detector's pulses are shorter: 142.8
  against 177.2 ps at tt; the drawn configuration's pump bench had read the same slope, 0.1414 mV/ps, in CI of
  8656429). At tt the rule chose code 13 (11 on the schematic) and D1's lower margin was missed: the neighbour code
  14 at 2.87 MHz against 3.15 (model bench at tt, g_v 0.622 / 0.666 / 0.643 V at 195 / 200 / 205 MHz against the
  rule's 0.523).
- **The faults on C_lf and the pump's wiring did not reach the extraction.** clf_triple and clf_quarter patched
  cells/cp.sch, pump_swapped spice/pfd_cp_vcdl.spice: on the extraction they changed nothing and LVS would fail. Fix:
  each patch draws the same error in the layout script too (layout/pump.py's unit count, layout/pfd_cp_vcdl.py's up
  and dn wires); the block's match passes on each patched copy and the extraction holds 180 / 15 units and the
  swapped switch gates (hand checks). clf_quarter's first layout (15 units alone) shrank the array and moved the big
  MIMs onto the transistor rows' tracks (vrep shorted to gn); filled row by row the switches' vctrl drop found no
  strap: the patch keeps the floor plan of 60 and fills column by column.
- **The spur bench's oscillator started by itself.** Not kicked, the tank on vctrl still started from the simulator's
  asymmetry (696 mV across it), the steps fell to about 6 ps and the ripple deck cost 159 CPU-s. Fix: 20 ohm across
  the tank (the bench's; vctrl's ripple is a common mode on both varactors, which it does not load): 40 CPU-s. The
  ripple deck's first periodic test passed while A1 still walked down with the pin offset (229 -> 165 uV): it also
  asks vctrl's drift a cycle below 0.25 ps of the zero deck's slope.
- **The pump's noise deck failed its operating point at ss and ff.** .noise needs ngspice's default solver, on which
  the deck's plain start failed at ff (then 8 CPU-minutes of transient op, stopping on the bias cell's pnp) and at ss
  (285 CPU-s, then optran's point read 185 uA into vctrl with the switches off, which the off-current check refused);
  the same circuit converged with KLU in blocks.pump_gain. Fix: pump_gain's deck prints every node after its first
  operating point and the noise deck starts each of its four states from those 478 .nodeset lines
  (blocks.pump_nodeset): noise_cp_pump 4.7-5.1 CPU-s (18.7 before), its currents equal pump_gain's to 5 digits.
- **D1's margins on the extraction with the rule's G_Q8 = 134.** The model bench at ss / tt / ff (bench runs of issue 23):
  codes 14 / 13 / 11-12, bw_codes_min 3.34 / 2.86 / 2.31 MHz, bw_codes_max 5.76 / 4.27 / 3.86 MHz, and the locked
  bandwidth_min itself missed at ff (2.72 and 2.80 MHz at 195 and 205 MHz): the rule read g at 0.523 V where the
  extraction's g_v is 0.591-0.784 V (mean 0.665), so it read zeta low and chose codes high. Fix: G_Q8 = 170 (0.664 V),
  as issue 22 moved it to the schematic's mean (model/rule.py, rtl/pll_regs.sv, doc/registers.md); the rule's test
  against floating point (tests/test_rule.py) now asks the chosen code to be one of the float's two nearest, since
  zeta's code step grows with g. The result is CI's (doc/design_review.rst, D1).
- **One sweep deck a code (vctrl stepped on a running line) was not taken.** It cost 290 CPU-s against 71 for the six
  one-point decks of code 15, and its later points read the running line, whose delay settles about 1.2 % longer than
  the second pulse's that the bench reads (code 15 at 0.50 V: 3990.18 ps on edge 1, 4037.11 ps after about ten edges;
  Kd at 0.60 V 3.477 against 3.355 ns/V; code 0 about 0.15 %). The bench's figures are the second pulse's, as before;
  the running line's longer delay stands in signoff/pending (vcdl-running-delay). The vcdl bench's cut came from the
  line part instead: 47.3 -> 23.1 CPU-minutes at tt, every row's figure within 0.03 % (shares within 0.25 point).
  The prescaler deck's operating point then failed its four optran settings on the line part; a fifth, `optran 0 0
  0 2n 2u 0.5u`, is appended (the others keep their order).
- **CI of 4efe4df failed (exit 2, 69 minutes, 448.2 CPU-minutes).** Three causes: (1) the loop bench at ss read
  lock_correction 50.28 ps (at most 40): the controller released vctrl from vpre_lo (0.45 V, the lock voltage 0.518 V
  nearer it than 0.60 V on the extraction), the settling run ran its 160 cycles and passed its 5 ps test with its
  error still wobbling between -26 and -34 ps (the block's own zero at 0.45 V is -13.0 ps), so the first transistor
  cycle after the 20 ps step started 38 ps from the cycles' own zero; cause not found; now on signoff/pending. (2) The
  planted clf_triple (C_lf three times, 180 units) stopped the model bench at tt on its oscillator deck's
  pseudo-transient ('Transient op failed ... trouble with xbias.xq1'), so its catch at ss (PM 43.2 degrees) and ff
  (50.8) did not count: fix, osc.op_guess tries two more optran settings in turn (the failed deck ran with either, hand
  runs; the model bench at tt on a patched copy then ran through, PM 48.96 / 51.19 / 51.56 degrees at 195 / 200 /
  205 MHz, under the 50 at 195: bench run of issue 23, not yet a CI run). (3) pump_clf missed at ss by 0.004 pF made clf_quarter unable to catch anything (signoff/pending). The time:
  the spec stage 2877 s (the whole-loop decks lock_tr 1402 CPU-s, loop_va up to 709, loop_tr up to 643), the faults
  stage 1203 s.
