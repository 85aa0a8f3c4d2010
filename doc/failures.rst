===============================================================================
failures.rst          design failures met while building the column
===============================================================================

Each entry gives what failed, its cause and its fix.

1. Cell netlists without a subcircuit
   xschem wrote each cell's top level with its ``.subckt`` and ``.ends``
   lines commented out, so the column top found no subcircuit. The variable
   ``top_is_subckt`` is set on the xschem command line in the Makefile. Set
   in the project's xschemrc it had no effect.

2. Photodiode dark current of the kit's antenna diode
   The photodiode bench model first used the kit's ``dantenna`` junction. At
   3.3 V reverse bias its model leaks 0.48 nA at every size from 0.78 um to
   5 um square, which is 24% of the 2 nA full-scale photocurrent, so the loop
   would have held every row about 24% FS dark. The leakage comes from the
   breakdown term of the diode model, which does not scale with area. The
   bench model now uses the kit's n-well/substrate junction ``ddnwpsub``
   (13 pA at 3.3 V and 27 C in simulation, almost all of it the solver's
   gmin across the model's four diode instances, so its own dark current is
   not known from these runs).

3. Bias taps off target
   The first vb and vcm resistors were sized from 1360 Ohm/sq alone and gave
   1.76 V and 1.98 V. The kit's rhigh model adds the head resistance and the
   width loss, so the lengths were cut to 492 um and 61.5 um, which give
   1.600 V and 1.800 V at tt.

4. No operating point for the whole column
   With every switch open at t = 0 the column has floating summing nodes and
   a wide-open loop, and neither the DC sweep of the preset nor the first
   transient point converged. The benches give Newton 1000 iterations and a
   1e14 Ohm shunt on every node, set initial conditions on the primary's
   Miller nodes, the pixels and the sense nodes, and find the preset in a
   separate deck (benches/preset.sp) of a pixel alone. The sensor-out deck
   and the fast corner still fail at the first point.

5. The sequencer cannot be reloaded in one ngspice run
   ``reset`` after ``alterparam`` re-creates the d_cosim instance, and
   Icarus' runtime refuses a second run in the same process ("This VVP
   simulation has already run"), so every output stayed low. The preset is
   therefore computed in its own ngspice run, and measure/bench.py passes
   the gate and anode voltages to the column run as parameters.

6. The feedback chain saturates after clr
   In the first column, fb sat at a rail when az sampled it at cycle 10 and
   the light ended at 31.5% instead of 100% on the step run at tt. This item
   first blamed the output stage of fb_opamp and switch injection into C_sc.
   The runs of the repaired column show three other causes, acting together.
   The column had no DC operating point, so ngspice fell back to a transient
   one that left vcm at 1.32 V, and vcm then climbed through the row (item
   9). vcm came from a 1.8 MOhm string with a 7 us time constant, which the
   differentiator read as light (item 12). The sense line floated for six
   cycles between rows and came back by 1.4 V at sel. With the reset state at
   the operating point, vcm from a follower and sel held through the row
   change, the step run at tt kept vcm within 0.1 mV of 1.801 V over the row
   and fb within the chain's range. The remaining error at az is item 13.

7. Simulation cost eight times the plan's
   The column costs about 25 s of CPU per simulated us, against the 3 s that
   the plan's CI budget assumed: each clock edge takes about 110 time points
   with the 2 ns edges, the 130 nm clock gates and the level shifters, and
   the cost did not fall with a larger tmax, trtol or the trapezoidal method.
   reltol of 1e-3 or 3e-4 stopped the run with 'timestep too small'. A full
   set of column runs would take about 2.4 hours on 8 cores. Fixed in
   steps: 4-device control level shifters, xtrtol=7, a DC operating point,
   and, once the breakpoints of item 16 cut the rejected steps, trap at
   reltol 1e-4 (chosen by ``make convergence``), about 6 s per simulated us
   at tt. The whole CI run of 13c74b9 took 42.2 minutes on 8 cores.

8. vb and vcm moved at az
   vb was a tap of the vcm resistor string, 1.6 MOhm to ground. The charge
   of both C_az at az on pulled vb down, recovering with a 3 us time
   constant, and vcm moved with it by up to 110 mV, which the chain took as
   signal. vb now comes from a two-diode NMOS stack on its own 0.5 uA branch
   (1.61 V, about 130 kOhm), and the vcm string carries vcm alone. In a 12 us
   run at tt vcm then stayed within 3 mV of 1.80 V, but fb still swung from
   rail to rail after clr opened (item 6): the summing node of fb_diff moved
   by up to 75 mV while the sense line settled, and fb_gain multiplied the
   residue by 28.

9. The sequencer gave no reset state at the operating point
   d_cosim drives every output to 0 until the logic first runs, so at the
   operating point clr, az, hold and rst were open whatever the RTL's reset
   said, and the column's summing nodes and sampling plates floated. The
   outputs that are high in reset now leave the co-simulation wrapper
   (circuit/sequencer_cosim.sv) inverted and are inverted back by XSPICE
   gates, and the RTL forces its reset state through gates after the
   registers while rst_n is low. The column's operating point then converges
   as DC at tt in about 5 s.

10. Both clock phases low at t = 0
    With both phases low at the operating point, every switched-capacitor
    plate floated, and the DC solution still failed with the reset state in
    place. The bench clock now starts in phase 2, so each plate sits on vcms
    or on a summing node.

11. An initial condition on the OLED anode stopped the operating point
    Holding both the pixel gate and the OLED anode at their preset values
    made Newton fail with 'trouble with d.xoled0.doled'. The anode is now
    left to the operating point, which the gate and the OLED diode set.

12. vcm from a diode stack was above 150 kOhm
    Two stacked hv NMOS diodes at 0.5 to 1 uA measured 230 kOhm to 530 kOhm,
    because the hv devices run in moderate inversion at these currents, and
    a three-diode stack sat at 2.3 V to 2.9 V. vcm now comes from a PMOS
    follower in its own well, copied from a replica diode on a two-diode gate
    stack (1.800 V and about 95 kOhm at tt), and the switched plates take
    vcms from a second follower on the same gate. An NMOS follower was tried
    first and ran out of headroom at ss, 0 C and 3.0 V (gate at 2.999 V).

13. fb stored at az before the chain reached its dark level
    With the column starting from DC, the step run at tt still settled at 80%
    instead of 100%. When clr opens at cycle 4, fb_diff's output steps by
    about 5 mV and settles in about 2 us to its running dark level near -5 mV,
    and fb_gain follows with a time constant near 0.8 us. At cycle 10 fb was
    still 0.1 V to 0.2 V from its running dark value, az stored that, and the
    loop regulated the light 20% low. Resizing the dummy of the C_sc switch on
    the summing node did not move the dark level. Dark runs held to cycle 40
    showed fb within a few mV of its final value from cycle 19 to 22, so az
    now opens at cycle 22, rst at 24 and drv closes at 27.

14. The loop rings after the step and ends about 5% high or low
    With the chain settled at az, the step from 1% to 100% at tt still did
    not settle. The primary's boost takes the drive to the 20 nA clamp within
    1 us of the loop closing, the pixel stays there while the 257 fF OLED
    capacitor charges, and the light passes the command at full rate and
    reaches 140% to 190%. The boost then started at 2.4% FS of error (0.65
    and 0.35 of the tail), so it also drove the following swings of 5% to
    15%, and the loop rang with a period near 25 us (141%, 92%, 113% at 21,
    29 and 41 us). Column runs of 47.7 us at tt tried five changes to the
    primary. A clamp at 12.5 nA and three times wider boost devices did not
    help, and the wider devices gave a limit cycle. Boost devices two and four
    times weaker let the first overshoot grow to 185% and 190%. An onset at
    0.8 and 0.2 of the tail still rang. An onset at 0.9 and 0.1 of the tail
    (9% FS) removed the ringing but leaves a slow tail: 168% at 24 us, 94% at
    40 us and 95.5% when drv opens (static error 4.5% FS, settling not
    reached). This onset is kept. The causes that later runs showed are in
    items 18 to 21, and the lead of item 21 mends the response.

15. Sliding slopes read the clock ripple as light
    The settling track took least-squares slopes of the sense line over
    1 us windows stepped by one clock period. Every window then met the
    line's 12 mV clock ripple at the same phase, which biased the tracked
    level by about +6% FS while the 5 us window agreed with the light, so the
    settling time was never found. Every slope is now fitted to the means of
    the line over whole clock periods.

16. Column runs stop with 'timestep too small'
    In one CI run 18 of 56 column runs stopped with 'timestep too small', and
    in the CI run of dbf73e3 21 of 56; on commit 6242ead, 7 of 13 samples of
    the offset bench at tt stopped (signoff sim; three more were cut off
    before their end and are not counted). The device that the message names (the photodiode
    junction, the OLED diode) is not the cause. Every stop falls 0.5 to
    1.4 ns into a 2 ns clock edge, six of seven on a ph2 edge and one on the
    falling ph1 edge. To see what failed, the kit's psp103 module was run
    behind a small OSDI wrapper, built for this outside the project, which
    logged each PSP instance's node voltages and residuals on every Newton
    iteration. On the stopping samples 5, 10 and 11 at tt it showed the same
    sequence each time: at a step of some tenths of a nanosecond across the
    edge, Newton swung for about ten iterations on the clock level shifter's
    latch nodes and on its output net (the gates of the chain's switches),
    for example 0.73 V, 1.46 V, then 188 V on ph1b, then drove every node to
    hundreds of kilovolts, where a PSP device returned NaN. The kit's PSP
    has no limiting of its own, and ngspice starts each shorter retry from
    the last iterate, so from then on every retry is NaN until the step
    reaches its minimum. Fix: the 5 MHz column decks place breakpoints every
    0.25 ns from 0.5 ns to 1.75 ns into each clock edge (models/clock.spice,
    clock_steps), so no step across the shifters' flip is longer than
    0.25 ns; the clock waveform is the same. With it the 12 samples run
    (7 that had stopped, 3 not run before and 2 that had finished) all
    finished, at about 6% less CPU (330 s to 355 s against 370 s to 390 s
    each). The steps also move the figure: sample 1's offset went from
    4.4 mV to -2.4 mV and sample 4's from 9.9 mV to 9.5 mV, which is what
    the convergence run has to bound (signoff/pending, solver_options). Before this, ``.options
    cshunt=1e-17`` and a rerun with a 19 ns maximum step were tried in the
    CI run of dbf73e3 and taken out: cshunt cost the DC operating point at
    cold and did not stop the NaN, and signoff takes no value from a run
    whose log names a stop. A 10 fF capacitor on each latch node of the
    clock shifter was also tried on 4 stopped samples: 3 finished, and it
    moved the offset by about 20 mV, so it was not kept. ``.options itl4``
    of 5 or 20 left the stops where they were.
    The same work found that the column decks did not set
    ``num_threads=1``; they now do.

17. Filtering fb before its C_az
    fb carries 80 mV to 190 mV of clock-edge glitches, which reach the
    primary's (-) input as 80 mV to 160 mV peak to peak. Equal 1 MOhm
    resistors ahead of both C_az plates cut that to 15 mV, but the mean
    difference between the primary's inputs 44 us into the step went from
    50 mV to 60 mV, and a primary bench with 160 mV glitches on fb moved its
    input offset by only 10 mV. The ripple is not
    the cause of item 14, and the resistors were not kept.

18. The clamp's boost kill held the boost off for microseconds
    In the step at tt the light stalled near 10% from 7 us to 14 us with
    0.8 V of error at the primary. The clamp had caught the first push of the
    boost and pulled t1 to vdd through the kill mirror, whose diode node cq
    then discharged only by its own subthreshold current, so the kill went on
    sourcing into t1 for several microseconds, and t1 recovered with about
    7 nA of excess into its 50 fF. A 5 nA pull-up on cq now releases the
    kill when the clamp lets go, and the kill mirror is 1:1, so it trims
    boost 1 in proportion to the clamp's excess instead of shutting it. Without
    the kill the clamp did not hold the boost and the light reached 44 times
    full scale.

19. The class-AB boost started at 30% FS of error
    The boost devices were W/L 1/30 against followers of W/L 30, so they
    conducted only past nVt ln 900, about 0.3 V of error, while the divided
    pair saturates at about 0.1 V. Between the two the primary slewed at
    about 0.2 mV/us, and the light needed 20 us to fall from 118% to 102%.
    Both boost devices are now W/L 1 (onset near 0.15 V, 0.3 nA idle each).
    With the 200 fF lead of item 21, W/L 2 settled the light of the 60 kHz
    step 3 us sooner in a hand run, but it was not run at 200 kHz with that
    lead, and W/L 1 is the size that was run at both poles and in the rows
    deck.

20. The reset release read as 40% FS of darkness at loop close
    When rst opened at cycle 24 the sense line rose 2.3 mV at once and
    0.7 mV more over the next microsecond, which the chain reported as fb up
    to 0.48 V above its dark value for about 1.5 us, just as drv closed at
    cycle 27. The boost took that as a dark pixel and pushed the drive to the
    clamp before any light was sensed. A dummy of the reset switch on the
    sense node, driven by rst, now cancels the release, and the light starts
    from the preset without a kick.

21. Light overshoot with an integrating primary
    With the drive at the 20 nA clamp while the OLED capacitor charges, the
    light passes the command with the OLED still charging at full rate, and
    the primary only turns once the error has changed sign. A capacitor
    C_lead from fb into the primary's Miller node adds a lead on the sensed
    light (C_lead/Cc of fb at the drive), so the drive backs off while the
    light is still rising. Hand runs of the step deck at tt with boost
    devices of W/L 2 gave, for 100, 150, 200 and 250 fF, light peaks of
    135%, 120%, 110% and 103% at a 60 kHz OLED pole. At 200 kHz, 100 fF and
    150 fF settled after a first peak near 215%, while 250 fF stayed in a
    limit cycle (light between about 50% and 480%) with W/L 2 or W/L 1 boost
    devices, and with 2.7 MOhm or 5.4 MOhm in series with C_lead. In the rows
    deck the 70% row rang and was held 13% FS high with 150 fF. The kept pair is
    200 fF with W/L 1 boost devices: in hand runs the light stayed within 1%
    of the command from 29 us at 60 kHz and from 36 us at 200 kHz (first peak
    253%), and the rows deck held its rows at -0.99% and +0.08% FS. These
    are hand runs without cshunt, of the light for the steps and of the
    sensed level for the rows; the CI run of this release gives the figures
    that count (README, section 3).

22. Drive switch release step
    The rows run at tt held row 0 at 95.3% after regulating it to 99.8%:
    when drv opened, the pixel's gate moved about 1.9 mV. The control level
    shifters pull their outputs down fast and up through a weak keeper, so
    drvb rises slowly and its overlap with the gate acts after the switch has
    cut off. The switch is now of minimum size (0.3 um by 0.45 um) and C_store
    is 510 fF, which left a step of about 1% FS toward brighter in the hand run. The dummy
    stays: without it the held error was 5.8% FS.

23. Drive runaway at the fast corner with a 200 kHz pole
    The step run at fast (3.6 V) with a 200 kHz OLED pole and eta 0.4
    stopped with 'timestep too small' at 11.7 us, naming the sense node
    pd0, on b52caef (signoff sim of the step bench at cold and fast). Its
    waveforms, rerun with the drive line, the pixel gate and pd0 saved:
    the gate sat at 3.01 V at 8 us with 40 nA in the OLED (8 times full
    scale), fell to 2.72 V by 9 us, 0.88 V below the supply, and the OLED
    drew 2.2 uA; the photocurrent then pulled pd0 below ground (-0.29 V at
    11.7 us), where the stop came. It is not a stop of item 16: the PSP
    wrapper logged no wild iterate and no NaN. So the 20 nA replica clamp
    did not hold the gate at that corner; why is not shown yet. Not fixed
    (signoff/pending, fast_drive_runaway). The other three fast runs
    finished at 1.15% to 1.18% FS of static error.


24. Loop model: the row start ran 300 times too fast
    The first model took the primary's rate from steps of the error applied
    with hold open: at e = -1 V g2 falls at 14.5 V/us (tt) because the
    class-AB boost acts within 50 ns. In the column the error of a new row is
    already at the primary's inputs for 1 us before hold opens, and the step
    run at tt shows the drive line slewing at about 55 mV/us. A block run of
    the primary in that sequence (hand run at tt) gave the same slew, 45
    mV/us, with the Miller node x flat at 0.548 V and no boost. The fit now
    measures a second table in the column's sequence (model_primary_held),
    and the model integrates at it until the error changes sign or the
    clamp engages.

25. Loop model: no ring at cold
    With the lead as a flat C_lead/Cc the model's step at cold with 200 kHz
    and eta 0.4 settled, where the transistors ring near 281 kHz. The
    primary's lead step (fb falling 0.2 V with hold asserted) shows g2
    kicking to about seven times its settled move within 0.15 us before
    settling to k_lead = 0.0396. The fit now gives the lead a zero and a
    pole whose spacing is the area of that excess (0.53 us at tt, 1.04 us
    at cold). With it the model rings at cold at 259 kHz, 95% of its mean
    from peak to peak. A least-squares fit of the zero and pole alone
    followed the fast kick of opposite sign in the first 50 ns at fast and
    returned no lead there; the area is what counts below 1 MHz, and with it
    the model's settling at cold came to 7.0% of the transistors' (10.8%
    with the least-squares fit) and at fast to 16.7% (21.4%).

26. Loop model: the held primary's start
    The column decks start the primary from fixed node voltages (x at 0.526
    V, g2 0.59 V below the line), which at cold lie 74 mV of g2 off its held
    operating point, so the drive line sat 75 mV higher when the loop closed
    than the model's. A block run from those initial conditions
    (model_primary_start) now gives the shift and its time constant. The
    model's settling at cold moved from 18.4% off the transistors' to 10.8%.

27. Loop model: the clamp's dynamics
    At fast the model settles 16.7% later than the transistors (model runs
    of this release). The model's light overshoots to about 175% while the
    drive line stays on the clamp's floor; in the transistor run the line
    bounces off the clamp and rises with the lead, and the light stays within
    3% of its final level. The primary's own held run at fast shows the clamp as an
    underdamped loop (out 25 mV below the clamp level, then 16 mV above it
    within 1 us), which the model's hard floor does not have. Reading the
    held tables at the error applied to the sampler, instead of behind the
    primary's input pole, made it worse (cold 14.6%, the overshoot at tt
    282% against 761%); holding the integrator while the error kept its
    sign left the light at 70% to 82%. Not fixed (signoff/pending,
    model_agreement).

28. Loop: the lead's proportional path at cold
    With C_lead at 200 fF (k_lead = C_lead/Cc = 0.0396) the model's least
    phase margin at cold is 39.4 deg (200 kHz, eta 0.4, crossover 183 kHz),
    and the transistors ring at 281 kHz. Hand runs of the model on the
    corner's fits with k_lead scaled showed the cause: the lead's own loop
    gain is close to one at full scale, so above the integrator's crossover
    the loop gain stays flat until the OLED and chain poles. At 0.033 the
    margin at cold was 79 deg, at 0.03 78 deg and at 0.02 71 deg, while the
    margin at fast, where the lead's zero adds phase near the 60 kHz pole,
    fell to 55, 54 and 46 deg. With C_lead at 138 fF (9.6 um sides, k_lead
    0.0276) the model bench gave 66.5 deg at tt, 76.7 at slow, 53.0 at fast
    and 78.4 at cold, and the transistor step at cold with 200 kHz and eta
    0.4 no longer held a limit cycle (the light's peak-to-peak over 3 us
    windows fell from 168% of its mean at 23 us to 7% at 44 us, static
    error 0.53% FS), though it did not settle to 1% FS within the row. The
    change is not in this release, because the rows bench at tt then held
    its 70% row 9.97% FS off (item 33).

29. Loop closing on a stale chain
    The loop closes at cycle 27, 0.6 us after rst opens, while fb still
    reads the dark level (design review, V1). In an overshoot run at tt
    with C_lead at 138 fF the chain's reading through its drawn transfer
    was 5.7% FS of a 90% light 4 cycles after rst opened, 1.7% FS short
    after 16 cycles and 0.2% FS short after 18, so drv was moved to cycle
    42. The rows bench at tt then held its 70% row 3.61% FS off with C_lead
    at 200 fF (item 33), so the change is not in this release.

30. Held line lifted by the lead
    The overshoot run at tt with C_lead at 138 fF and the loop closing at
    cycle 40 showed the held drive line rising from 2.760 V to 2.791 V
    between cycles 26 and 34 while fb fell from its dark level to the 90%
    light, because C_lead feeds fb into the Miller node while hold is
    closed and the follower keeps driving the line. When drv closed the
    gate rose by 20.4 mV (towards dim), and the light then overshot to 791%
    of the step. Moving the lead onto the first stage's output ahead of the
    hold gate was worked on the model only: it kept the line within 0.2 mV
    of the gate until drv closed, but by hand estimate the dump's 5 nA
    would take about 25 us to remove the lead's 124 fC from that node, so
    it was not built and no transistor run was made of it. A precharge of
    the line and of the primary's state after fb has settled is to remove
    it (README, section 5).

31. Clamp let the pixel pass twice full scale
    A short bench of the sampler, the primary, one pixel and the OLED with
    the error held towards bright (benches/clamp.sp) reads peaks of 35 nA
    to 97 nA and steady levels of 23 nA to 32 nA over the corners. The 20 nA
    set point rises with temperature, the 10:1 mirror out of x needs 7 nA
    to 9 nA of extra replica current to sink what boost 1 still delivers,
    because the kill begins only above 5 nA, and the clamp node rests at
    0 V, so when hold opens boost 1 steps out down by about 80 mV in 0.2 us
    before the clamp wakes. In the column step at fast with 200 kHz and eta
    0.4 (item 23), rerun with x, g2 and c saved, the light reached 41 nA,
    fb then fell 1.07 V in 0.6 us and C_lead pulled about 360 nA out of x
    beside the clamp's 176 nA, so Mstage2 cut off, x dragged g2 down through
    Cc and the clamp held x at ground. A clamp with a replica of ten
    M_drive fingers against 140 nA (14 nA of M_drive at tt), a sink out of
    x capped at 250 nA below Mload2's 380 nA, a kill from the first
    nanoampere, and a second replica that keeps boost 1 off while hold is
    asserted on a pixel above 89% of the clamp read 15.4 nA to 18.9 nA over
    the corners and the OLED conditions, and with it the fast step with 200
    kHz and eta 0.4 ran to its end (signoff sim of the clamp bench and of
    that step). It is not in this release, because the rows bench at tt then
    held its 70% row 2.59% FS off (item 33), and the step at tt settled in
    37.1 us instead of 31.3 us with the loop closing at cycle 42.

32. Row start chosen on the model
    On the model, with the precharge from cycle 0 to one cycle before the
    loop closes and Cc tracking the line, a precharge towards dark left a
    still image at 20% between 6.6% and 52% FS after three frames, and a
    replica of M_drive set 3 sigma dark still started rows at 1.10 to 1.23
    times their target, because its current map cannot follow the spread
    of the sense and chain gain (0.88 to 1.12 of nominal). Reading the
    pixel's own gate through one added follower, set 3 sigma (5.3 mV) dark,
    never stepped the gate towards bright when drv closed (-3.7 mV to -4.4
    mV), and still images at 20% and 50% reached their levels by the second
    or third frame. Every way still overshot the 90% to 100% step by 200%
    to 3400% through the held-start boost, and with a plain integrator in
    its place no way rose from 1% within a row (model runs of
    measure/row_start.py on the fits with C_lead at 138 fF). With the read
    and the primary's tables replaced by its small-signal rate for errors
    up to 0.5 V, keeping the boost beyond, hand runs of the same model at
    cycle 45 (60 kHz with eta 0.2, and 200 kHz with eta 0.4) overshot the
    90% to 100% step by 0% to 22% over the corners (22% at tt with 60 kHz
    and eta 0.2), and the 1% to 100% step settled in 27.5 us to 43.1 us
    (43.1 us at slow and 40.5 us at cold with 200 kHz and eta 0.4). The
    boost's onset is to be chosen on the model before the precharge is
    built.

33. The 70% row of the rows bench
    The rows bench at tt holds its 70% row, which starts at 1% after a 100%
    row, 1.55% FS off in this release (CI run of 13c74b9). Every change of
    this work moved it past the 2% FS of the row main_typical, so none of
    them is in this release. The table gives the held error of that row in
    the rows runs at tt of each variant (signoff sim of the rows bench).

    ============  ==========  ===========  =================
    Clamp         C_lead      Loop closes  Held error, 70%
    ============  ==========  ===========  =================
    released      200 fF      cycle 27     1.55% FS
    released      138 fF      cycle 27     9.97% FS
    released      200 fF      cycle 42     3.61% FS
    released      165 fF      cycle 42     9.09% FS
    released      138 fF      cycle 42     20.66% FS
    item 31       200 fF      cycle 27     2.59% FS
    item 31       138 fF      cycle 27     2.57% FS
    item 31       200 fF      cycle 42     4.06% FS
    item 31       138 fF      cycle 42     3.44% FS
    ============  ==========  ===========  =================

    In the run with the clamp of item 31, C_lead at 138 fF and the loop
    closing at cycle 42, the light of the 70% row stayed at 1% FS for about
    10 us after drv closed, rose to 96% FS by 84 us and was still falling
    at 71% FS when drv opened at 98.5 us, so the sensed level over the last
    5 us read 73.3%. With the released clamp, C_lead at 138 fF and the loop
    closing at cycle 42 the row's light swung between 121% and 51% FS with
    a period near 20 us to the end of the row.

    A rows run at tt of this release with the primary's nodes saved (a copy
    of the rows deck, not committed) showed where the 70% row's start comes
    from. At the row's end fb rises from 0.851 V towards its dark level
    while hold is closed, and within 0.1 us of its rise g2 fell from 2.171
    V to below ground and the drive line from 2.755 V to 1.40 V; while hold
    is closed fb reaches the primary only through C_lead into x. The clamp
    then woke (c at 2.40 V) and held x at ground while g2 recovered at
    Mload2's rate, and by the time drv closes for the 70% row (56.7 us) the
    line has overshot to 2.962 V, above the 2.939 V of the preset gate, so
    the gate rises to 3.046 V and the light stays at 1% FS until 64 us. The
    lead must therefore be kept off the Miller node while hold is closed,
    which also removes the lift of item 30.

    A first cut of that was run in a copy of the cells: C_lead onto the
    first stage's output n1, which the hold gate joins to x while the loop
    is closed and the dump gate holds at the dump's replica of x while hold
    is closed, with the dump's bias raised from 5 nA to 50 nA so that it
    takes up the lead's charge within a few microseconds. With C_lead at
    138 fF and the loop closing at cycle 42 the rows bench at tt held its
    rows 1.92% and 1.01% FS off, within main_typical's 2%, and with C_lead
    at 200 fF and the loop closing at cycle 27 1.60% and 2.53% (signoff sim
    of the rows bench on each copy). The other benches and corners have
    not been run on it, so it is not in this release.
