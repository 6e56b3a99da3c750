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
kick once the loop conducts.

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
