Design notes
============

Each failure met while the first transistor cut was brought up, with its
cause and the fix that is now in the circuit, bench or model. Figures name
the bench and corner that showed them.

Model edge off by the grounded capacitors
-----------------------------------------

The trimmed bench at tt showed the model's -1 dB edge away from the
transistors' once the ladder nodes carried their grounded MIMs. The model
added the full value of each grounded capacitor to the node's
differential capacitance. A capacitor C from each side of a node to vss adds
only C / 2 across the pair, so each one counts as C / 4. With that rule in
``node_capacitances`` the model agrees with the transistors within 0.23% at
all three corners (trimmed bench, ``model_error_pct``, full sign-off run).

Input transconductor distortion
-------------------------------

An early run of the thd bench at tt, made before the bias and trim cells
were drawn, read -36.3 dBc, almost all third harmonic. gin
carries the whole 100 mV input and, at the unit current of 125 nA with its
long R_D, ran at a degeneration factor D of 0.48. gin and its cmfb now take
twice the bias current from their own legs of the bias cell, which lowers D
to 0.21 and the THD to -51 dBc (thd bench, tt). Its current is still not
trimmed, so passband gain follows R and C of the corner as planned.

Cascode bias in triode
----------------------

The first cascode bias of the gm loads left the load drains too low for the
long loads to saturate, so they sat in triode and the output resistance of
the gm collapsed. A narrower, longer
replica under the cascode copy now places the load drains near 0.2 V, where
the loads saturate.

Wide single fingers
-------------------

A PMOS pair drawn as one 20 um finger simulated well below the current share
of its width in the kit's models, and the constant-gm core's k device showed
the same effect. Every device wider than about 10 um is now drawn in
fingers (``ng``), and the ratio devices of the bias and trim cells are built
from equal fingers.

NMOS mirror drain dependence
----------------------------

The trim law bent between codes because the long NMOS mirrors of the trim
and bias cells still change their current with drain voltage, even at
l = 20u to 40u. Every NMOS mirror in those cells is now a cascoded pair whose
drains match the diode's.

Switch leakage at fast_hot
--------------------------

Segment and LSB legs that were simply cut off leaked through the off switch
at fast_hot, which bent the low codes of the law. Idle legs are now steered
to vss rather than cut, so every leg conducts the same current whichever code
is set.

Trim reach with a fixed LSB fraction
------------------------------------

The first trim array set every code as S_j (27 + k) / 27, so the LSB step was
the same fraction of the current in every segment. Gm loses degeneration as
its current rises, so its steps fell from 2.3% at code 0 to 1.1% at code 31,
and the array reached only 0.75 to 1.24 times the mid-code Gm (trimmed bench,
all three corners). The array now has a separate base and unit for each
segment, with the unit growing from 3.6% of the base to 5.4%. It reaches
0.73 to 1.32 times the mid-code Gm with the largest step at 2.35% (trimmed
bench, slow_cold, full sign-off run).

Start-up pull-up too strong
---------------------------

The first start-up branch of the bias cell had a pull-up strong enough that
its residual current, after the core had started, disturbed the core's
current. Its pull-up now mirrors
the top diode of the vcm divider, so the residual current is about an eighth
of the divider current, and two long NMOS devices on the core's gate end the
kick once the loop conducts. This branch went with the divider (see Start-up
kick left on).

Operating point of a ramped supply
----------------------------------

A supply source given only as ``pwl(0 0 ...)`` has 0 V at the operating
point, so the startup deck's reference operating state was the unpowered
circuit. The supply source now has a ``dc {vdd}`` value for the operating
point and the ramp for the transient, and the deck reads the operating-state
current from a separate ``op`` before the transient.

Measures stopped by par()
-------------------------

A ``.meas`` line that used ``par()`` to combine two currents made ngspice
stop the deck with an error. The supply and startup decks now compute the
figures with ``let`` in the control section and print them.

Wire loads missing
------------------

The first complete netlists gave every MOS its junction areas but carried no
estimate of routing capacitance. Each cell now has a plain capacitor to vss on
every internal node, sized at about 0.1 fF per um of its expected route: 1 to
20 fF inside the leaf cells, 10 fF on the core's ladder ports, 40 fF per side
on the ladder nodes that run around the MIM field, and 30 fF on each bias line.
The edge at code 16 moved from 7.193 kHz to 7.189 kHz (response bench, tt),
and the model counts the loads on the ladder nodes.

Leaf cells missing from a command bench
---------------------------------------

A command bench that named one cell got a ``$SIGNOFF_NETLIST`` holding only
that cell, so the test top of the cmfb bench, which uses every leaf cell,
could not be built from it. Every command bench now lists all
four leaf cells (gm, cmfb, bias, trim).

Cascode bias lopsided at fast_hot
---------------------------------

The replica that sets the cascode gate of every transconductor (a
0.5 um by 40 um NMOS under a copy of the cascode) put the load drains at
0.33 V at fast_hot, because its long, narrow device runs in moderate
inversion and its gate-source voltage grows with temperature. With the
output 30 mV below vcm (node mid at a 100 mV input) the cascodes kept 1.2 U_T
of drain-source voltage, below their saturation voltage, and the gyrator gm
fell to G / g_out = 170. At slow_cold the same bias left the loads 3.9 U_T
above saturation. The replica is now 0.5 um by 16 um, which lowers the load
drains to 0.19 V (tt), 0.16 V (slow_cold) and 0.23 V (fast_hot).

The gm_block bench prints the stack at that swing (``cascode_vds_ut``, the
smaller cascode drain-source voltage over U_T, and ``stack_margin_ut``, the
least drain-source voltage above the model's saturation voltage vdss over
tail, pair, cascode and load, in U_T). Both were taken with the bias and trim
cells at code 16, before the change from a copy of the netlists with the old
replica, after it from the current netlists
(``signoff sim signoff/patgyr.toml gm_block --corner C``).

==============================  ======  =========  ========
figure                          tt      slow_cold  fast_hot
==============================  ======  =========  ========
cascode vds / U_T, before       3.32    8.20       1.22
cascode vds / U_T, after        7.44    12.02      5.26
least vds - vdss (U_T), before  -0.94   3.94       -3.10
least vds - vdss (U_T), after   1.37    1.62       1.02
G / g_out, before               354     467        170
G / g_out, after                343     465        192
==============================  ======  =========  ========

Every cascode then kept more than 4 U_T across it and every device of the
stack stayed above its saturation voltage at the three locked corners. That
did not hold at the crossing of ff, 85 C and 1.08 V, where the stack margin
was -1.34 U_T at code 16 and -2.92 U_T at code 31 (see Output stack at low
supply below). A margin of 4 U_T
above vdss on both cascode and load cannot be reached at fast_hot with vcm at
vdd / 3: the two saturation voltages alone take 0.35 V of the 0.41 V below
the lowest output. THD at fast_hot did not move with the fix (-46.43 dBc
before, -46.24 dBc after, thd bench on the schematic core), which shows that
the pair, not the output stack, sets the distortion there.

Printed figures split by ngspice notes
--------------------------------------

The gm_block bench once stopped on a figure it could not read at slow_cold.
ngspice wrote a gmin-stepping note on stderr into the middle of a line that
it was printing on buffered stdout. Every deck that the model and the
command benches run now starts ngspice under ``stdbuf -oL``, so each printed
line reaches the log whole.

Drawn core
----------

These failures were met while the gyrator core was brought to zero DRC
errors and an LVS match (``signoff run signoff/gyrator.toml``).

- Flattening with ``-nolabels`` also removed the top cell's port labels, so
  LVS found no ports. The script flattens with ``-nolabels -dotoplabels``.
- Vias placed at the centres of label boxes fell off the 5 nm grid and came
  out 0.195 um wide, which Magic reported as 44 problems when it wrote the
  GDS. The script now places them from the lower-left corner and stops when
  Magic reports any problem on writing.
- One gate contact per device (``botc 0``) left pSD.i and pSD.j errors at the
  open gate end. Every device keeps the generator's two gate contacts.
- Unused via pads of the generators (rppd ends, the source strip of the
  cascode replica) broke M2.d, the minimum Metal2 area. Those vias are turned
  off in the generator and the script's own stacked via carries a Metal2 pad
  of 0.3 um by 0.5 um.
- A via2 placed on a generator's via1 strip split the strip, and the cut
  arrays of the pieces broke V1.b, M1.b and M2.b after flattening. Stacks are
  now generated without source and drain vias and the script draws its own.
- A 1 um Metal1 rail over the guard ring covered the lower gate contacts of
  the cascode replica and the cmc diode, which shorted vcas and cmc to vss.
  The rail now runs 0.45 um outside the ring and joins it through 0.28 um
  taps, which also keeps the ring from becoming a wide line under M1.e.
- The well of the cmfb degeneration devices was left floating, because its
  bridges stopped 0.46 um short of the ring. They now reach the ring's centre
  line.
- The cmc line from a transconductor passed 0.05 um from the cmfb's vcm
  track. The cmfb now lays its cmc track on the incoming line.
- A placement procedure read the box after a selection and so moved nothing.
  It now computes the offset first and checks the result.
- An uncaught Tcl error in batch Magic still exits 0. The whole build runs in
  a ``catch`` that exits 1, and a generator that clamps a parameter (the
  cap_cmim generator above 30 um) stops it.

Loop break without an operating point
-------------------------------------

With the extracted core, the cmfb bench found no operating point at
slow_cold for node in at code 31. Gmin and source stepping both failed on a
singular matrix at the inner nodes of the segmented R_D, and ngspice fell back
to a transient, which the bench refuses. The break then was a 1 GH choke from
the node to each sense input, and the same circuit without the break solved at
once. The choke is now a 1 Gohm resistor (with 1 F to the injected signal as
before), which solves in under 3 s and moves the sense input by under 1 mV
through gmin. A 1 ohm resistor also solved, but it tied the high-impedance
node to the injected signal and read a loop gain of exactly 1.

Overload transient stopped at tt
--------------------------------

Once the extracted core was in, the overload bench stopped at tt with
"timestep too small" at the enable inverter of the bias cell, during the
supply ramp. The deck now integrates with ``method=gear``, as the start-up
deck already did, and runs at every corner.

Block noise runs lost their plot
--------------------------------

The first block noise run stopped after its first transconductor with "no such
plot named noise1". ngspice numbers the plots of every ``noise`` command
anew, so a fixed name finds only the first. Each run now selects its
spectrum with ``setplot previous`` and destroys its plots before the next.

Mismatch bench operating point
------------------------------

The mismatch bench holds 140 transconductors with their cmfb, bias and trim
cells. Its operating point needs gmin stepping and took about 3 minutes of
one core at tt. The output-admittance run at first changed its sources with
``alterparam`` and ``reset``, which solved the operating point again and
took another 2 minutes. It now changes the AC magnitudes in place with
``alter``, but the second analysis still solves the operating point and took
about 2 minutes again, so a sample takes about 5 minutes. The bench runs two
samples at tt only, in parallel.

Start-up slips and the enable bench
-----------------------------------

The startup bench ramps the supply with en high, and nothing showed how the
filter starts when en rises with the supply already up. The startup_enable
bench holds en low for 1 ms after a 1 us supply ramp, checks that the bias is
held off, and then raises en. It measures the supply current 3.5 ms to 4 ms
after en over its operating-state value (row startup_enable) and the time
spent below 95% of that current (``t_on_us``).

Three slips of the start-up circuit were run on a copy at the three corners
with both benches (``signoff sim signoff/patgyr.toml startup startup_enable
--corner C``). A previous version of this note reported that the first two
slips passed the startup bench at every corner. These runs do not reproduce
that, and the table below replaces it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20 20

   * - slip
     - corner
     - startup, 1 us and 1 ms ramp
     - startup_enable
     - t_on_us
   * - none (the cell as drawn)
     - tt, slow_cold, fast_hot
     - 1.000, 1.000
     - 1.000
     - 40, 68, 37
   * - pull-down gate on en_n instead of kick
     - tt
     - 1.000, 1.000
     - 11.4 uA before en, not held off
     -
   * -
     - slow_cold
     - 0.999, 0.0011
     - run stopped, timestep too small
     -
   * -
     - fast_hot
     - 1.000, 1.000
     - 13.0 uA before en, not held off
     -
   * - pull-down gate on vss (no kick)
     - tt
     - 1.000, 1.000
     - 1.000
     - 349
   * -
     - slow_cold
     - 0.999, 0.0010
     - 0.0005
     - 4000 (never)
   * -
     - fast_hot
     - not run
     - 1.000
     - 4.2, to the first crossing of 95%
   * - kick release gates on pgate instead of ngate
     - tt, slow_cold, fast_hot
     - 1.000, 1.000
     - 1.000
     - 64, 357, 35
   * - pull-down drain on ngate
     - tt
     - 0.009, 1.000
     - 0.009
     - 4000 (never)
   * -
     - slow_cold
     - 0.0004, 0.0004
     - 0.0005
     - 4000 (never)
   * -
     - fast_hot
     - operating point off
     - operating point off
     -

Without the kick the core still starts from leakage at tt and fast_hot, in
349 us at tt against 40 us with it, but at slow_cold it stays off after a
1 ms ramp and after en. The kick is therefore needed, and the startup row
shows it at slow_cold. The release gates on pgate keep the kick on after
start-up, which raises the supply current by 2% at tt and 20% at fast_hot
without failing a row. The en_n slip is the planted start-up fault
(startup_kick_gate), caught by the startup row at slow_cold.

Benches that accepted the schematic core
----------------------------------------

Only the thd and cmfb benches checked that the gyrator in their netlist was
the extraction. Every other bench behind a row of the extracted core,
including the deck benches, would have run on the schematic core when the
configuration lost the gyrator's layout, and its figures would have been
reported as if drawn. Each of them now stops with the same message. A
deck bench does it in its post script, from the netlist that signoff writes
into the run folder, and ``--schematic`` runs at tt stop every one.

Block runs written over each other
----------------------------------

``make blocks`` wrote every corner into the same output folder, so a run at
slow_cold removed the figures of tt, and only the last corner could be read
back. Each corner now has its own folder under build/blocks.

Trim searched at every corner's own condition
---------------------------------------------

The trimmed, noise and thd benches searched the code at each corner's own
temperature and supply, which a chip never sees, because it is trimmed once
at test and keeps its code. At a fixed code the edge moves about 2.4% over
temperature and supply (ss with wcs passives at code 27: 7.382 kHz at -20 C
and 1.32 V, 7.207 kHz at 85 C and 1.08 V). The search now runs at 27 C and
1.2 V with the corner's process and passives, and the filter is judged with
that code held at the corner. The trimmed bench prints the edge at the trim
condition (``edge_trim_khz``) beside the held edge (``edge_khz``). The codes
stayed at 17, 27 and 6 (tt, slow_cold, fast_hot), and the held edges are
7.283, 7.346 and 7.252 kHz against 7.283, 7.313 and 7.273 kHz at the trim
condition (trimmed bench at each corner, before the vcm and plate changes).

One-sided ladder capacitor banks
--------------------------------

Every unit of c_in and c_out was written the same way round, so node in had
no bottom plate on its p side and 23 on its n side, and node out 16 against
38. A bottom plate carries about 13 fF to substrate (12.6 and 14.6 fF per
unit on the two sides of mid in the extracted core), so one side of a node
carried up to 0.3 pF more than the other and turned common-mode signal into
differential. Every bank across a node is now two equal halves with swapped
plates (C_in became 24 units of 29.10 um), each plate off vss carries a 13 fF
estimate to vss until the ladder is drawn, and the grounded units were made
smaller by the same amount so that every node keeps its capacitance. The
trimmed bench at tt moved by less than 0.001 dB in ripple and mask margin.

Floating R_D bodies in the extraction
-------------------------------------

The extracted core holds 40 nets that signoff ties to vss through 1e15 ohm.
Each is the poly body of one R_D segment. Magic 8.3.629 gives the body a
node of its own on the device record and writes only the two ends and the
bulk, so the body keeps only its coupling capacitance (about 3.3 fF to vss
and 0.7 fF to each neighbour). The bulk terminal is already vss, as in the
schematic. A body cannot be tied to a net in the layout without shorting
the segment, so the item stays listed in signoff/pending. The effect is
small, because the kit's rppd model carries its own body capacitance. The
vmax warnings that ngspice prints on the segments appear in schematic decks
as well, and only during the operating-point search.

Output stack at low supply
--------------------------

With vcm at vdd / 3 and the load drains held by a replica at a fixed
voltage above vss, every millivolt that vcm lost at low supply came out of
the cascodes. At ff, 85 C and 1.08 V the least margin above vdss over codes
0, 16 and 31 was -1.51 U_T in the unit gm, -3.16 U_T in the gyrator gm and
-2.01 U_T in gin, and gin's G / g_out was 61 (gm_block, which now measures
every kind at its node's full-scale swing). vcm is now four unit currents into
1.5 R_B, about 0.44 V at 27 C, following U_T. That moved the squeeze to the
tails at fast_hot, where vcm rises to 0.53 V and the gyrator tail at code 31
sat 0.24 U_T below vdss. The loads are now 2 um wide (with the cmfb diode
that they mirror), the tails 14 um long and the cascode replica 13 um long.
gin, at twice the current, has its own lengths (pair 8 um, tails 10 um,
replica 20 um), because its pair's drain conductance had set its G / g_out.
At fast_hot and 1.08 V that left the gyrator tail at code 31 only 26 mV
(0.85 U_T) above vdss, under the plan's 1 U_T. The gm_block figure had first
read 1.09 U_T there, because the bench's output holds drew dc current from
the reference, which has about 1 Mohm of output resistance, and pulled vcm
up by as much as 36 mV. The holds now sit on a buffered copy of vcm. The
tails are now 3 um wide at 14 um, which takes that tail to 59 mV above vdss
and leaves the input noise of a unit cell and G / g_out as they were
(gm_block on 0bb4484 with 2 um tails and on f8004f8 with 3 um). gm_block with vdd at 1.08 V and
1.32 V gives (sign-off run on f8004f8):

==================  ===============  ==============  =========
corner and supply   least margin     least cascode   least
                    above vdss, U_T  vds, U_T        G / g_out
==================  ===============  ==============  =========
tt, 1.08 V          1.18             6.66            197
tt, 1.32 V          1.18             6.84            196
slow_cold, 1.08 V   1.36             6.66            227
slow_cold, 1.32 V   1.37             6.86            225
fast_hot, 1.08 V    1.10             6.16            155
fast_hot, 1.32 V    1.10             6.33            155
==================  ===============  ==============  =========

The tail headroom at slow_cold and 1.08 V is 0.30 V in gin and 0.35 V in the
unit gm. The core was redrawn with the wider tails, its two halves 1 um
further apart. At ff with wcs passives, a crossing, the gyrator pair at
code 0 sits 0.96 U_T above vdss and its G / g_out is 137, under the plan's
150, while the ripple there is 0.694 dB (make crossings).

cmfb diode and the core's rows
------------------------------

The cmfb diode must keep the size of the loads that mirror it. Drawn 2 um
wide it no longer fitted under the cmc line of the core, so a first cut kept
it 1 um wide and 10 um long, at the loads' W / L. With that diode the
output common mode sat 34 mV below vcm at fast_hot and 1.08 V, which took the
stack margin to -3.0 U_T and G / g_out to 34 (gm_block), so the two shapes do
not mirror 1:1. The diode is now 2 um by 20 um, and the core's script
raises the lines above the rail by the diode's extra width.

Operating point at slow_cold
----------------------------

With the new stack, the operating point of the gm block bench at slow_cold,
1.08 V and code 0, and of the core's loop bench at slow_cold, met a singular
matrix in the R_D chains, and ngspice fell back to a transient that left the
outputs at vss. Both configurations now set ``rshunt=1e13``, 0.1 pS from
every node to ground, which is far below the kit's junction leakage, and the
loop benches use the same value in place of 1e15.

Start-up kick left on
---------------------

At fast_hot the kick node sat at 6.3 mV once the core conducted, so the
start-up NMOS leaked about 3 nA into pgate. An off lv NMOS of 0.3 um by 4 um
leaks 2.5 nA at ff and 85 C with its gate at 0 V, and 0.8 nA even at 20 um,
so no gate level could remove it. The kick is now a PMOS into ncas, which
leaks 0.02 nA when off, and it is released by one current comparison: a copy
of the unit diode against a 4:1 mirrored pull-down of about 10 nA. Three cuts
failed on the way. A pull-up gated by ncas coupled the supply ramp into ncas,
so the core started without the kick and the planted fault passed at
slow_cold. A kick through a NAND gate relaxed six times during a 1 ms ramp at
slow_cold and ngspice stopped on it. A 1:1 pull-down reached 0.8 I_B at ss,
-20 C and 1.32 V and held the kick on at 10.6% of I_B. The residual start-up
current is now at most 0.014% of I_B (startup bench at every corner), and the
start-up decks set gear integration, ``abstol=1e-14`` and ``rshunt=1e13``,
without which ngspice stopped on a small time step at the en edge.

en below vdd
------------

With en held at 1.08 V and vdd stepped to 1.32 V at ff and 85 C, the enable
PMOS on pgate conducted at a V_SG of 0.24 V and turned the core off. en must
be driven to vdd, and the bias block bench steps en with the supply.

Full-scale compression
----------------------

The fullscale bench, 100 mV peak tones at 1, 4, 6.5 and 7 kHz at the held
code, gives a spread of 0.650, 0.685 and 0.967 dB (tt, slow_cold, fast_hot),
within the 1 dB row, with the tone at 7 kHz 0.194, 0.077 and 0.454 dB below
the AC gain (sign-off run on f8004f8). The plan's budgets of 0.85 dB of
spread and 0.15 dB of compression are not met at fast_hot, where the held
code runs the lowest current and the degeneration factor D is largest, and
the compression is not met at tt. Five attempts were run, each recorded
below with the bench that gave its figures. Attempts 1 to 3 ran on a study
branch of the schematic core, and attempts 4 and 5 on scratch copies of
0bb4484 and f6e4b8e with the sizes changed. None of their circuits is on
main, so their figures cannot be rerun from a commit of this repository.

1. Every trimmed gm at 1.5 times the current with R_D 1.55 times longer
   (D 0.56 to 0.36 at code 16), schematic core: the 7 kHz compression at
   fast_hot fell to 0.14 dB and the spread to 0.65 dB (fullscale bench). With
   the four-segment trim array rescaled, the trim reached only 0.77 to 1.26
   of the code-16 Gm and the held edge at slow_cold came to 7.597 kHz,
   outside the window.
2. The same currents with D 0.37 (unit) and 0.39 (gyrator), a trim array of
   eight four-code segments decoded from trim4 to trim2 (steps 2.13% to
   2.15%), tails 8 um by 20 um, loads and cmfb diode 4 um wide and gin at
   3 I_B, on the schematic core of the stack with vcm at vdd / 3. The
   largest compression was 0.038, 0.018 and 0.092 dB and the spread 0.666,
   0.666 and 0.635 dB, THD at 1 kHz -64.1, -69.8 and -54.2 dBc. The supply
   rose from 8.7 uA to 14.0 uA at tt and the input noise from 81.0 to
   96.7 uVrms at tt and from 90.5 to 121.2 uVrms at slow_cold, over the
   plan's 100 uVrms (trimmed, fullscale, thd and noise benches).
3. Wider pairs at the currents of attempt 2: the 7 kHz compression at
   fast_hot, at a held edge near 7.24 kHz, read 0.160 dB with two 10 um
   fingers a side, 0.172 dB with four and 0.201 dB with six.
4. The sizes of attempt 2 on the present vcm reference and stack (gm_block
   at every corner, 1.08 V and 1.32 V). At code 31, fast_hot and 1.08 V the
   gyrator tail sat 40 mV (1.30 U_T) below vdss, so the stack_margin row
   would fail, and the least G / g_out fell to 106 at fast_hot and 127 at
   tt. Tails of 16 um by 10 um with pairs of 40 um kept that tail 94 mV
   above vdss but left the pair 28 mV above vdss at code 0 and G / g_out
   at 84.
5. Pairs 6, 8 and 10 um long in place of 4 um, on the present design with
   the schematic core. The 7 kHz compression at fast_hot read 0.267, 0.133
   and -0.076 dB (fullscale bench), at held codes 7, 8 and 10 against 6.
   With the 8 um pair the trimmed bench put the transistors' edge 7.2%
   (fast_hot) and 7.7% (tt) above the model's, the held edges at 7.569 and
   7.808 kHz, outside the window, and slow_cold out of trim range at
   code 31. The compression fell with the edge moving up and was not a gain
   in linearity at a centred edge, and the longer pair was not kept. The
   edge of the 6 um and 10 um pairs was not run.

Two limits meet here. A degenerated pair has Gm = (1 - D) 2 / R_D, and its
compression and HD3 grow as D cubed times the square of the swing. Taking
the fast_hot compression from 0.45 dB to 0.15 dB at the present swing needs
D near 0.39, so R_D Gm rises from 0.88 to about 1.22 at the same Gm and the
R_D noise referred to the input rises with it, which attempt 2 measured as
20% to 34% more input noise. The capacitors, and with them the area, would
have to grow about 1.4 times to bring the noise back under the plan's
100 uVrms. Second, the Gm of a degenerated pair moves with its current as
dGm / Gm = D dI / I, so at D 0.37 the trim needs a current range near 7
from code 0 to code 31, against 3.2 today. At code 31 the tails then need
more vdss than 1.08 V leaves them at fast_hot, where vcm is 0.537 V and
the pair's V_SG is fixed by input and output both sitting at vcm
(attempt 4). The other remedy of the plan, g / G raised from 1.5 to 2,
lowers the mid swing to 0.75 times, which by the same square law takes the
fast_hot compression to about 0.26 dB (scaled, not simulated), at 1.8
times C_mid. The budget therefore stands in signoff/pending with these
figures. The fullscale_spread row, which is the specification's 1 dB, is
met at the three corners. With ff transistors and bcs passives at -20 C it
fails, at 1.08 V and at 1.32 V. With the band sections in place (sign-off
run on 4223307) the compression at 7 kHz is 0.147 dB at tt and 0.061 dB at
slow_cold, inside the budget, and 0.420 dB at fast_hot, with a spread of
0.958 dB there and 0.042 dB to spare under the row. The fullscale bench
runs without mismatch. In the Monte Carlo record on the same commit the
worst of 1000 model samples at fast_hot loses 0.058 dB of mask margin
against the nominal filter, so if mismatch moved the full-scale spread by
as much, the worst such sample would reach about 1.016 dB. That is an
estimate, not a run, and it is written into the pending item.

Start-up from en at slow_cold
-----------------------------

With the 3 um tails the startup_enable bench stopped at slow_cold 3.3 us
after en began to rise, with a time step of 6e-18 s on node en, as the
core turned on. The deck already used gear integration and tight
tolerances. Its transient now caps the step at 1 us, and the bench passes
at every corner with the supply current 32 to 41 us below 95% of its final
value after en.

Band sections leaking at cmc
----------------------------

The first cut of the band sections switched every section's NMOS load
gates and cmfb diode legs to cmc through a 0.5 by 1 um pass device. With
band code 0 these passes are off at V_GS = 0 with cmc at their drain, and
at fast_hot each leaked about 5.5 nA from cmc, four to every cmc node. The
main loads then lost current, the cmfb moved the output common mode up by
26 mV, and G / g_out fell from 155 to 27 (gm_block, fast_hot, 1.08 V, run
on the schematic cells while the sections were brought up). The passes
are now 10 um long, which leaves an offset of 7 mV and G / g_out near 61.
What remains is the off section pairs. With the well at vdd and the
sources at vcm they still conduct about 6 nS on each side at 1.08 V and
85 C, three main-sized devices on every output, which is more than the
plan's 0.45 nS a device because that figure was taken at 1.32 V. Only a
higher well bias would lower it.

Fixed share of the cmfb sections
--------------------------------

A cmfb section cannot scale its fixed share alone by the band code + 1.
The cmc diode must carry the loads' whole current, which grows by the band
code + 1, while the reference side of the unscaled sense pairs can add no
more than the band-0 fixed share. At band code 3 the loop would need twice
the sense tails' current to balance. Each section's fixed leg therefore
carries its gm section's whole load current, four bias units in section A
and eight in section B, beside a diode leg as wide as that section's loads.
Loop gain, crossover and the cmc pole stay as in band 0, and the
common-mode margin at band code 3 is within 3 deg of band code 0 (cmfb
bench, tt, schematic core).

Operating points with the band sections on
------------------------------------------

At slow_cold the operating point of the whole filter at band codes 1 to 3
defeated gmin and source stepping, and ngspice fell back to a transient
that settled with the bias off (trimmed bench, band code 1, and core_loops,
band codes 2 and 3). The circuit itself starts: a supply-ramp start-up at
band code 3, slow_cold, reaches 15.2 uA, and band code 1 starts as band 0
does (start-up deck with the band pins high, run by hand). Band code 0's
operating point converges, and every AC and noise deck at another band
code now seeds its own from it with .nodeset. The seed only starts the
solver, and the deck still solves its own circuit.

Common-mode loop breaks without an operating point
--------------------------------------------------

With the sections in the filter, the operating point of the broken
common-mode loop at node in, code 16, defeated gmin and source stepping at
tt, after 38 s. The 1 Gohm break carries no DC current, so the closed loop
has the same operating point and converges in about 2 s. Each broken deck
now starts from its closed loop's nodes, and at band code 3 the closed loop
starts from band code 0's.

Drawing the band sections
-------------------------

Four slips met while the core was redrawn with its sections, each caught
by signoff's DRC or LVS or by the own rule script. An existing Metal1 strap
of the cmfb ran through the space given to the new diode legs and shorted
vdd, vss and band0_n. The 1 um switch rows broke M2.d and M1.b at their
lone gate contacts, and dropping the bottom contact moved pSD onto the
gates, so both contacts are joined on Metal2. A via2 on a stacked gate
contact came 0.205 um from the next row's contact (M2.b), and a well-tap
via came 0.14 um from a gate contact (M1.b). 0.6 um straps between the
diode ring and the switch rings made the ring a wide line 0.185 um from a
dummy's gate contact, which the own M1.e check found, and they are now
0.3 um.

Block runs out of memory
------------------------

With the band sections, the trim characterisation at 32 codes grew past
5 GB in one ngspice process, and with eight benches at once the kernel
stopped it (out of memory, sign-off run killed at the first try). Every AC
plot that ngspice keeps after its wrdata costs about 100 MB now. Each plot
is destroyed once written, and the run stays near 170 MB. The same run
alters the trim sources in place rather than resetting the netlist for
every code, which takes a third off its time.

Mismatch bench too slow to solve
--------------------------------

The mismatch bench holds every transconductor of the filter in 20 sets in
one netlist. With the band sections its operating point ran for more than
15 minutes in gmin stepping with the default sparse solver. Started from
one set's operating point and solved with KLU, 10 sets take about 70 s,
while 20 sets still took more than 10 minutes. The bench now holds 10 sets,
so the gm_match_ab row's sigma rests on 20 a-to-b differences in each of
its two samples instead of 40.

Untrimmed edge lowered by the band sections
-------------------------------------------

The off band sections add gate and junction capacitance to every ladder
node, which the trim cannot see at code 16. The untrimmed edge at tt fell
from 7.146 kHz to 7.045 kHz, and the function_tt row, which judges the
response at code 16 and tt, kept 0.090 dB of margin against 0.317 dB before
(sign-off run on 4223307). The row is met. After trim every corner keeps
0.30 dB or more, and the held codes moved up by one (18, 28 and 7).

Operating point of the top level
--------------------------------

The operating_point bench runs a plain ``.op`` of the filter at code 16 at
band codes 0, 1, 2 and 3 in turn, with no seed. At slow_cold band codes 1
and 2 defeated gmin and source stepping, and ngspice fell back to its 10 us
transient, which ended mid start-up with 2.02 uA and 3.91 uA drawn and the
outputs 179 mV and 199 mV below vcm. Band codes 0 and 3 converged there
(6.93 uA and 15.21 uA), and every band code converged at tt and fast_hot.
The operating point exists: a supply-ramp transient at band code 1 settles
at 9.69 uA, and an ``.op`` seeded with every node at the end of a
supply-ramp transient converges in about 5 s at band codes 1, 2 and 3.

Three attempts were run at slow_cold, and none made every band code
converge:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - solver limits raised: ``itl1=1000``, or 100 gmin steps and 100
       source steps
     - band code 1 still falls back, the second after 252 s
   * - seeds that need no transient: every bias line at vdd - 0.5 V, where
       the lines sit at every corner and band code (0.45 V to 0.54 V below
       vdd), or every node from band code 0's operating point
     - band codes 1 and 2 still fall back with the first, 1, 2 and 3 with
       the second
   * - netlist variants on a scratch copy: the bias and trim instances last
       in patgyr, and 2 um by 0.13 um pass devices on the cmfb section fixed
       legs
     - the first changes nothing, the second lets band code 1 converge and
       makes band codes 2 and 3 fall back

Single seeds behaved the same way. A seed on the fixed-leg gate of gin's
cmfb section made band code 1 or 2 converge, while band code 3 fell back
with both gates seeded, and a seed on the bias cell's c_in mirror node made
band code 1 converge and band code 3 fall back. With the schematic core in
place of the extraction, band codes 2 and 3 fall back instead of 1 and 2.
The failure follows the solver's path and not a missing DC path, so no
device was changed for it. The row stands in signoff/pending, and the
datasheet gives integrators the seed that converges.

Start-up rows at band code 3
----------------------------

The startup and startup_enable decks take the band code as a parameter,
with the band pins on sources that rise with the supply, and the rows
startup_band3 and startup_enable_band3 hold the bias ratio at band code 3.
The first run at band code 3, slow_cold, stopped in the post script: the
decks' ``.op`` ran under the transient's options (gear, ``abstol=1e-14``,
``chgtol=1e-16``), fell back to a transient and ended with the bias off
(under 1 pA drawn), which left no operating state to compare with. Those
options are now set for the transient only, after a plain ``.op``, which
converges at band code 3 at every corner (15.21 uA at slow_cold). Should a
later change make it fall back, the post script stops on the log.

Start-up runs shortened
-----------------------

startup_enable took about 280 s at slow_cold and startup about 66 s for
each ramp, most of it in transients of 5 ms and 4 ms with the step capped at
1 us and 5 us. At slow_cold the supply current comes within 0.1% of its
final value 55 us (band code 0) and 59 us (band code 3) after a 1 us ramp,
within 5 us of the end of a 1 ms ramp, and 58 us to 64 us after en. Both
benches now average it from 150 us to 200 us after the ramp or after en and
stop there.

With the step cap raised to 20 us, startup_enable stopped at slow_cold and
band code 0 with a time step too small on en_n, 3.2 us into the 10 us en
edge, as it had before the 1 us cap. The en edge is now written as twenty
0.5 us pieces, whose breakpoints hold the step fine across it, and the rest
of the run takes steps of up to 20 us. The 18 runs of both benches at the
three corners and band codes 0 and 3 took 580 CPU-s in all, the longest
60 s (startup, 1 ms ramp, band code 3, slow_cold), and every bias ratio lay
within 0.001% of 1. The planted fault startup_kick_gate still applies and
reads 0.0079 and 0.0078 at slow_cold for the 1 us and 1 ms ramps.

Results kept between benches
----------------------------

The trimmed, noise, thd, fullscale and bands benches each characterised all
32 codes at the trim condition, and a store in build/shared_runs handed the
first bench's result to the others. The store outlived the run, was copied
into every copy in which signoff planted a fault, and was keyed on the deck
text but not on the Python that turned the simulation into figures. The
store is gone, and no bench reads anything that another bench or an earlier
run wrote. The cost is cut in the search itself. The model bisects on the
trim law, which rises with the code, and characterises codes 0, 16 and 31
in one run (the reach figures) and then one code a step, seven codes in
all. The search then takes about 80 CPU-s at slow_cold against about 200
CPU-s for the 32-code table, with the same held code and figures (trimmed
bench, slow_cold: code 28, edge 7.371 kHz, ripple 0.696 dB). The fullscale
bench is folded into thd, whose tone sequence now opens with the 1 kHz tone
of the THD row, and the band rows moved into noise (band codes 1 and 2 later
into thd, see Noise bench near the run limit), so each corner trims band
code 0 three times (trimmed, noise, thd) instead of five. The 32-code
table stays for the records, in the trim_table bench, which no row uses.

Noise bench near the run limit
------------------------------

With the band rows of band codes 1, 2 and 3 in it, the noise bench took
570 s at slow_cold in a fresh-clone CI run on 7fa9b03, against the plan's
600 s for a single run, while thd took about 300 s. Band codes 1 and 2 now
check their codes in the thd bench, which trims band code 0 once already,
and noise keeps band code 3 with its noise, THD and model edge. The thd
bench at tt then took 303 s with band codes 1 and 2 (``signoff sim
signoff/patgyr.toml thd --corner tt`` on a3cd1ad), with the same codes and
figures as before (band code 1: code 18, 14.684 kHz, 0.319 dB; band code 2:
code 18, 22.055 kHz, 0.294 dB).

In the next two fresh-clone CI runs the thd bench at slow_cold then took
494 s (on dd32169) and 585 s (on a1653f3, with the same figures), the second
within 15 s of the 600 s. At slow_cold each band check costs about 130 s,
since the plain operating point at band codes 1 and 2 fails there for some
codes and the deck reruns from a switch transient. Band code 1 moved back to
the noise bench, so noise holds band codes 1 and 3 and thd band code 2. Run
side by side at slow_cold (``signoff sim signoff/patgyr.toml noise --corner
slow_cold`` and the same for thd, at once), noise took 373 s and thd 364 s,
with the same codes and figures, and in the fresh-clone CI on 33d9494 398 s
and 394 s, with every printed value of the sign-off as on dd32169.

Tone sequence from the operating point
--------------------------------------

The tone benches started from a supply ramp and spent 4 ms of a 13 ms
sequence on start-up. They now start from the operating point, with the
first tone at zero phase, and each tone settles for about 0.75 ms to 1 ms,
ten time constants of the ladder's slowest pole. The sequence is 7.5 ms.
Its step stays at 0.5 us, because the 7 kHz tone reads 0.009 dB more
compression with a 1 us step and 0.046 dB more with 2 us (thd bench,
fast_hot). With 0.5 us it gives the 0.420 dB and the 0.958 dB spread of the
13 ms sequence.

Operating-point seeds that cost more than they saved
----------------------------------------------------

The cmfb bench spent 2.7 s of each AC deck's 4.3 s in the operating point,
although it converged in six iterations from its seed. The seed held every
node of the closed filter, 1,834 .nodeset lines against 6,650 equations. In
every iteration that still holds a seed, ngspice clears each seeded row
against every node of the circuit, so one iteration took 0.4 s where an
unseeded one takes 6 ms. The mismatch bench repeated one set's 1,421 nodes on
all ten sets, 14,075 lines against 56,251 equations. Both benches now seed
only the top-level nets and the named nets one level down. Device internals,
the inner nodes of the R_D chains and the unnamed nets of the extraction are
left out, because they follow at once from their neighbours. The same
operating points then converge in the same six iterations in 0.5 s (cmfb, tt)
and about 5 s (ten sets, tt). Leaving out the gm cells' own named nets as
well is too much. The ten sets then went into gmin stepping for 400 s.

Common-mode seeds shared between codes
--------------------------------------

Each code of the cmfb bench now runs one deck that sweeps the three nodes in
turn. Between sweeps the breaks are altered in place (1 Gohm and 1 F to inj at
the node under test, 1 ohm and no capacitor at the other two). The phase
margins are the same as from one deck a node to the last printed digit at tt
and slow_cold. Two ways of cutting further failed. Seeding codes 0 and 31 from
the closed filter at code 16 put code 0 into gmin stepping and made code 31
defeat gmin and source stepping and fall back to a transient (tt). Each code
therefore keeps its own closed filter. A closed filter with the breaks of all
three nodes in place (at 1 ohm) failed its cold start at band code 3,
slow_cold, already at code 0, where the filter with node in's breaks alone
converges, and every band-3 code then took the switch transient from band
code 0. The seed deck keeps node in's breaks alone. KLU on the closed filter
at band code 3, tt, also defeated gmin stepping and fell back to a transient,
so the common-mode decks keep the default solver.

One mismatch deck for every band code
-------------------------------------

The mismatch bench first ran band codes 0, 1 and 3 in one deck, with the band
sources altered in place. The operating point at band code 1, started from
band code 0's seed, went into gmin stepping with singular-matrix warnings at
the off sections' well nets. With a seed without the section nodes, band
code 0's operating point was still unsolved after 80 s. A second operating
point of the ten sets in one run also took about four times the first (20 s
against 5 s, tt), with or without an AC analysis in between. Each band code now has its own deck,
seeded from one set's operating point at that band code. The decks differ
only in the band parameter, so every copy keeps its mismatch draw. Section A
over the main section then spreads by 0.20% to 0.22% over the 70 copies of a
sample, well under the 0.95% to 1.7% of one copy's Gm, which shows that most
of a copy's error lies in the bias leg that main and sections share.

Gm and output conductance come from one sweep point at 1 Hz, with the output
pair driven 90 degrees from the input. Gm is the real part of the output
current and the output conductance the negative imaginary part. The output
capacitance adds a few ppm to Gm at 1 Hz. The band-0 figures agree with the
two runs at 1 kHz within 0.03% (gm_mismatch, tt, both samples).

Cost of the transient, loop and mismatch benches
------------------------------------------------

The overload and band_switch transients start from the operating point, and
their logs fail the bench on a fallback as before. Start-up keeps its own
benches. The overload windows are two periods long, the plain run is 3 ms
long and its window begins 1 ms after its tone starts, and the largest step
is 10 us. The recovery excess moved by 0.014 dB at slow_cold and 0.022 dB at
fast_hot against the earlier deck. The band edges start at 1.5 ms, still
1.5 ms apart and on zero crossings of the tone, with a largest step of 10 us,
and the recovery moved by 0.3 us at tt and slow_cold.

The table gives the CPU time of one ``signoff sim`` run of each bench (user
time, signoff's own steps included) on a shared machine. The runs at tt were
made one after the other at a load of three to seven. The runs at slow_cold
were made before and after side by side, and the two gm_mismatch runs (two
samples at tt each) one after the other, all at a load near ten, which slows
every run. gm_mismatch after the change also covers band codes 1 and 3.

============  =========  ==========  =========  ==========
bench         tt before  tt after    slow_cold  slow_cold
                                     before     after
============  =========  ==========  =========  ==========
overload      119 s      33 s        175 s      41 s
band_switch   77 s       34 s        95 s       39 s
cmfb          138 s      81 s        212 s      171 s
gm_mismatch   385 s      243 s
============  =========  ==========  =========  ==========

At slow_cold 60 s to 80 s of the cmfb bench go to the cold start at band
code 3, code 31, which fails, and to its switch transient from band code 0.

MIM re-centring taken back
--------------------------

Taking the sections' device capacitance out again would only have brought
tt back to code 17, where the trim reaches 1.285 times code 16's Gm upwards
against the 1.30 that the plan asks for. Every MIM unit of the ladder banks
and of C_mid is now 1.8% smaller on each side (28.7 um in the core), 3.5%
less MIM on every node, with the unit counts and plate halves kept. The
runs below are on the common-mode fix with the smaller units
(``signoff sim signoff/patgyr.toml response --corner tt`` and
``signoff sim signoff/patgyr.toml trimmed --corner C``, held codes at
slow_cold and fast_hot without mismatch samples):

===================================  ======  =========  ========
figure                               tt      slow_cold  fast_hot
===================================  ======  =========  ========
-1 dB edge at code 16 (kHz)          7.268   6.048      8.829
held code, before                    18      28         7
held code                            16      26         5
-1 dB edge after trim (kHz)          7.268   7.343      7.206
margin to the mask after trim (dB)   0.313   0.304      0.321
Gm at code 0, over code 16           0.737   0.736      0.739
Gm at code 31, over code 16          1.316   1.318      1.314
===================================  ======  =========  ========

At tt the response at code 16 keeps 0.313 dB of margin to the mask
(0.090 dB before), and over ten mismatch samples the least margin after
trim is 0.293 dB with the edge from 7.221 to 7.376 kHz. The common-mode
loops at slow_cold lost 0.3 deg or less (cmfb bench, worst 80.9 deg at mid
and 81.4 deg at band code 3), and the core's area is 71,388 um2.

The cut was taken back. A smaller MIM needs less Gm for the same edge, so
every corner holds a lower code and less current, where D is larger. At
fast_hot the held code fell from 7 to 5, the 100 mV tone at 7 kHz was
compressed by 0.519 dB against 0.418 dB, and the full-scale spread reached
1.080 dB against the 1 dB of the fullscale_spread row (thd bench, fast_hot,
fresh-clone CI on 72461e4; 0.953 dB at code 7 without the cut, thd bench on
dc8f92f). The full-scale spread is the tighter of the two, so tt trims to
code 18 again, function_tt keeps its small margin at code 16, and the
typical code stands in signoff/pending until the full-scale compression is
repaired.

Output common mode at band code 3
---------------------------------

gm_block holds the outputs of the unit, gyrator and input gm apart by their
node's full-scale swing and prints each one's output common mode less vcm at
codes 0, 16 and 31 and band codes 0 and 3. On 29f7c47 the worst was 13.6 mV
at band code 0 and 104 mV at band code 3, against the plan's 5 mV per unit
of band code + 1. Operating points of the single devices showed three
errors between the cmc line and the loads, each repeated in every section
while the sense pairs keep their band-0 transconductance.

* The cmfb diode had its drain at cmc (0.31 V at slow_cold) and the loads
  theirs at the replica's 0.16 V. At the same gate the diode carried 5%
  more than a load, and the outputs rose until the sense pairs made up the
  difference (+11 mV at band code 0, +44 mV at band code 3).
* The passes at the switched load and diode gates (0.5 um by 10 um) tunnel
  10 nA each from their gates into cmc at fast_hot and 1.32 V. At band code
  3 the four of them put 44 nA into the 380 nA of the cmc diodes at code 0,
  which pulled the outputs 104 mV low.
* Off, the same passes leak 1.2 nA out of cmc at fast_hot, four of them at
  band code 0 (+8 to +10 mV), and the 1 um shunts 3.8 nA at band code 3.

Every diode leg of the cmfb now has a cascode (16 um by 1 um) whose gate
comes from a copy of the gm's cascode replica at a quarter of its current:
one bias unit into a 4 um by 1 um diode over three 0.5 um by 20 um devices
in series. Its drain then follows the load drains over code, corner and
supply. The 60 um are 4.6 times the gm's 13 um rather than 4, which puts
the diode drains about 10 mV above the load drains and cancels most of what
the tails and fixed legs lose at low drain voltage. Where cmc lies below the
load drains (fast_hot, low codes) the cascode runs in triode and the diode
stays up to 40 mV short of them, which sets the remaining negative offset at
fast_hot and band code 3. The passes and shunts are now 0.6 um by 0.13 um.
At minimum length the halo raises their threshold, so off they leak 0.36 nA
at fast_hot, and on they tunnel 0.05 nA (single device at 0.2 V, 1.32 V).
gin's replica was 20 um long, which put its load drains 60 mV above what
the cmfb's copy gives; gin now has the common 13 um, which leaves its least
margin above vdss at 2.2 U_T and its G / g_out as it was (189 at tt).

gm_block, ``signoff sim signoff/patgyr.toml gm_block --corner C --at
vdd=1.08,1.32``, on 29f7c47 (before) and on 347b83f (after); the margin is
the least of the k = 1 and k = 3 common-mode loops of the block bench:

==================  ========  ========  ========  ========  ============  =========
corner and supply   band 0,   band 0,   band 3,   band 3,   least margin  loop
                    before    after     before    after     above vdss    margin
                    (mV)      (mV)      (mV)      (mV)      after (U_T)   after
==================  ========  ========  ========  ========  ============  =========
tt, 1.08 V          6.63      2.44      21.4      6.63      1.18          74.6
tt, 1.32 V          7.89      3.81      25.5      13.4      1.18          75.2
slow_cold, 1.08 V   11.8      1.24      46.6      2.93      1.35          75.6
slow_cold, 1.32 V   13.6      2.24      54.3      7.88      1.36          76.3
fast_hot, 1.08 V    9.32      1.34      13.7      12.9      1.08          72.5
fast_hot, 1.32 V    10.2      2.36      104       4.96      1.09          72.9
==================  ========  ========  ========  ========  ============  =========

The block loops lost 1.8 to 2.6 deg to the cascodes' drain capacitance on
cmc (75.1 to 78.1 deg before), and the cmfb draws a bias unit more, 10% of
its current. The worst offset after the fix is 13.4 mV at band code 3 (gin,
tt, 1.32 V) and 3.8 mV at band code 0. In the filter the loops moved by
about 1 deg (cmfb bench at slow_cold on the extracted core,
``signoff sim signoff/patgyr.toml cmfb --corner slow_cold``):

==========  ===============  ===============
node        band 0, before   band 0, after
            and band 3       and band 3
==========  ===============  ===============
in          103.6, 104.6     103.1, 105.8
mid         82.3, 80.8       81.1, 81.7
out         107.3, 107.6     107.4, 108.7
==========  ===============  ===============

The core holds the cascodes and the replica in a column of their own east
of the band legs' trunks, which takes its area from 67,605 to 71,717 um2
(signoff run of the core: DRC clean, LVS match, core loops at least
83.6 deg).

The first form of the band-3 figures switched the band of the whole block
deck, and its operating point at slow_cold, 1.08 V, band code 3 and code 16
defeated gmin and source stepping (the gm fixtures whose outputs are held).
A deck of the stack fixtures alone converges at every corner, code and band
code, so gm_block runs that deck beside its own, which takes the bench from
about 245 to 325 CPU-s over the three corners and two supplies.

Drawing the minimum-length switches
-----------------------------------

The kit's generator draws a 0.13 um device with its gate contacts' Metal2
within M2.b of the source and drain vias, and with the bottom gate contact
dropped its guard ring comes within pSD.j of the gate. The gate switches
are therefore drawn with both gate contacts and no generator vias, and the
script stacks source and drain up to Metal4 below the top gate contact's
Metal2. The cascodes' lone bottom gate contacts and the last replica
device's source pad were under M2.d (signoff DRC) and are drawn up to it.

Reference operating point at band code 3
----------------------------------------

The startup and startup_enable decks divide the current after start-up by
the current of a plain ``.op``. After the common-mode repair that ``.op``
falls back to ngspice's transient at band code 3 at slow_cold and ends with
the bias off, although the bias itself starts there: 15.449 uA 150 us to
200 us after both ramps and after en, against 15.450 uA from an ``.op``
solved with KLU (fresh-clone CI on 7fa9b03, and the ``.op`` of the same
deck run by hand). Three attempts left a fallback somewhere:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - the transient's options (gear, tight abstol and chgtol) set after
       the ``.op``
     - converged at every corner before the common-mode repair, and falls
       back at slow_cold after it
   * - KLU in place of the sparse solver
     - converges at slow_cold (15.450 uA) and falls back at tt, band code 3
   * - ``.nodeset`` of every bias and trim line at vdd - 0.5 V
     - converges at tt and fast_hot and falls back at slow_cold

KLU also leaves the operating_point deck falling back at slow_cold, band
code 2, and at tt, band code 3. The failure follows the solver's path, as in
the operating_point deck, so both band-3 start-up rows stand in
signoff/pending with the figures above. The crossings on a3cd1ad show the same at ss
with bcs passives, where the band-3 start-up runs also stop on the fallback
of their reference ``.op``, while the filter draws 19.26 uA after both
ramps and after en alike, and nowhere else.

Verification cost ledger
------------------------

A fresh clone's ``.ci/run`` with an empty HOME on 33d9494 printed 6,038 s of
user and 54 s of system CPU and 1,019 s (16 min 59 s) of wall time on 8
cores, against the plan's 8,000 CPU-s and 20 minutes. The filter's sign-off
took 719 s for its rows and 196 s for its three planted faults, pytest 41 s,
and the core's sign-off under a minute. The table gives the wall time of
each bench's runs, summed over corners, band codes, supplies and samples,
from the first to the last file that each run folder holds; runs go side by
side, so the sums exceed the wall time of the whole.

==========================  ====  =======  ============================
bench                       runs  sum (s)  longest run (s)
==========================  ====  =======  ============================
trimmed                     13    1,133    97 (slow_cold)
thd                         3     1,037    394 (slow_cold)
noise                       3     922      398 (slow_cold)
cmfb                        3     521      265 (slow_cold)
startup                     12    417      70 (slow_cold, band code 3)
gm_block                    6     342      64 (slow_cold, 1.32 V)
gm_mismatch                 2     334      168 (tt, sample 2)
startup_enable              6     257      79 (slow_cold, band code 3)
operating_point             3     152      93 (slow_cold)
band_switch                 3     101      36 (slow_cold)
overload                    3     100      39 (slow_cold)
powerdown                   3     47       17 (slow_cold)
supply                      1     44       44 (tt)
response                    1     8        8 (tt)
fault c2_unit_count         1     195      195
fault startup_kick_gate     1     65       65
fault bias_resistor_length  1     47       47
==========================  ====  =======  ============================

The benches behind no row (bias_block, trim_block, loading, edge_tone and
trim_table) are not run in CI. Every run stays under the plan's 600 s; the
longest are noise and thd at slow_cold, each with a band check. Two earlier
fresh-clone runs, with band codes 1 and 2 both in thd, took 5,877 and 6,627
CPU-s and 16 min 31 s and 18 min 26 s, with thd at slow_cold at 494 s and
585 s (dd32169 and a1653f3; see Noise bench near the run limit).
A later fresh-clone run on cec53be, with the same benches, printed 6,235 s
of user CPU and 1,078 s (17 min 58 s) of wall time, with thd at slow_cold
the longest run at 446 s and the same 36 of 39 spec items met.

The next fresh-clone run, on fcc03e9 with the same netlists and benches,
printed 6,703 s of user CPU and 1,273 s (21 min 13 s) of wall time, over
the plan's 20 minutes. Every bench took about a fifth longer: summed as in
the table, trimmed 1,387 s, thd 1,349 s, noise 1,192 s and cmfb 612 s, with
noise at slow_cold the longest run at 516 s and thd at slow_cold at 500 s.
The filter's spec rows took 922 s and its faults 228 s, where signoff runs
each fault on 2 jobs and c2_unit_count reruns the trimmed bench at three
corners. The wall time stands in signoff/pending (ci_time).
