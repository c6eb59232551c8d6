.. ==============================================================================
.. sizer.rst
.. Datasheet of the table look-up sizer
.. ==============================================================================

Table look-up sizer
===================

The comparator, the switches and the drivers are sized with a table look-up
sizer written in Python (numpy and scipy). It replaces the compact model by
interpolated tables of ngspice sweeps, searches them for the smallest device
that meets a request, and confirms the answer with an ngspice operating point.
The method follows Y. Statter and T. Chen, "A novel high-throughput method for
table look-up based analog design automation" (INTEGRATION, the VLSI journal,
2015), section 1.

1 Tables
--------

Each corner has one table of sg13_lv_nmos and one of sg13_lv_pmos, filled by
DC sweeps with the source and bulk tied together. Every value is stored per um
of finger width. The quantities are listed in the following table.

========  ==========  ============================================================
Name      Unit        Definition
========  ==========  ============================================================
ids       A/um        drain terminal current (PSP output ide)
gm        S/um        transconductance (PSP output gm)
gds       S/um        output conductance; ro is 1/gds
sid       A^2/Hz/um   white drain-current noise PSD (PSP output sid)
sfl       A^2/Hz/um   flicker drain-current noise PSD at 1 Hz (PSP output sfl)
========  ==========  ============================================================

The drain noise that the sizer uses is the PSD sid + sfl / f at the noise
frequency f of 1 MHz, which is stored as ``noise_frequency_hz`` with the
tables. Flicker noise falls as 1/f because the kit's flicker exponent is 1. A
fill checks this with a ``.noise`` run of a 1 um wide device at L = 0.13 and
1 um, VGS = VDS = 0.6 V, at 1 MHz and 100 kHz, and fails when the sum differs
from the simulated drain noise by more than 2%. The largest difference of the
three corners was 0.18%. Flicker noise can't be left out, because short
devices in strong inversion have their flicker corner above 1 MHz. At
L = 0.13 um and VGS = VDS = 0.6 V (tt) the corner lies at 12.5 MHz, and the
drain noise density at 1 MHz is 3.7 times its white part.

The sweep grid is given below. VGS and VDS are magnitudes, so the PMOS is swept
with a negative gate and drain.

=============  ===================================================================
Axis           Points
=============  ===================================================================
VGS            0.10 to 1.32 V in 20 mV steps
VDS            0.01 to 0.10 V in 10 mV steps, then 0.12 to 1.32 V in 40 mV steps
L              0.13, 0.16, 0.20, 0.26, 0.35, 0.50, 0.70, 1.0, 1.5, 2.3, 4.0,
               6.5 and 10 um
finger W       0.15, 0.18, 0.22, 0.30, 0.42, 0.60, 0.90, 1.4, 2.2, 3.5, 6.0 and
               10 um
=============  ===================================================================

Finger width is an axis of its own, because current per um is not constant in
these models. At VGS = VDS = 0.6 V the widest and narrowest fingers of one
length differ by 1.13 to 2.78 times in current per um over the three corners
(``make tables``). Finger count, on the other hand, scales exactly. Four
fingers carried four times the current of one finger of the same width to
within 1e-6 at every corner, and a fill fails when they differ by more than
1e-4.

Interpolation is a tensor-product cubic spline over VGS, VDS, ln L and ln W of
ln ids, gm/ids, ln gds, ln sid and ln sfl. gm/ids stays linear because gm turns
negative in deep triode at high VGS (VDS = 10 mV, L = 10 um, ff and 85 C),
where its logarithm fails. VGS starts at 0.1 V for a similar reason, because
GIDL makes gm negative at VGS = 0 and high VDS.

The tables of a corner are saved in ``build/sizer/<corner>/`` with the name of
their corner and a SHA-256 checksum over the samples, the noise frequency and
the corner. A table that is missing, truncated, edited or holds values that are
not finite stops every command with a message and a non-zero exit, and so does
a query outside the grid. A table filled at another corner than the request's
is refused in the same way, whatever folder it lies in.

2 Mismatch
----------

sigma VT is fitted to Pelgrom's law from the kit's ``mos_<corner>_mismatch``
sections, 150 devices of each of six geometries (0.5/0.5, 1/1, 2/2, 4/4,
0.6/2.4 and 2.4/0.6 um). Each corner has a fixed seed of its own (20150930
at tt, 20150931 at ss and 20150932 at ff), so the three fits draw independent
samples. VT is the gate voltage at 100 nA (NMOS) or 30 nA (PMOS) times W/L, at
VDS = 50 mV. With 150 devices per geometry, a fitted coefficient carries a
sampling error of about 2.5% (one sigma). The fitted coefficients from
``make tables`` are given in the following table.

========  ============  ============  ============
Device    tt, 27 C      ss, 0 C       ff, 85 C
========  ============  ============  ============
NMOS      3.93 mV um    4.07 mV um    3.80 mV um
PMOS      2.23 mV um    2.32 mV um    2.16 mV um
========  ============  ============  ============

The fit is saved in ``mismatch.json`` with its corner and seed. A sigma VT
limit stops with a message and a non-zero exit when that file is missing, is
not valid JSON, lacks the device type, was fitted at another corner, or holds
a coefficient that is not a positive number.

3 Sizing
--------

A request gives the device type, the corner, VDS and IDS, and any of the limits
below, each as a minimum, a maximum or both. A minimum larger than its maximum
is an error.

==========  ==========  ==========================================================
Limit       Unit        Meaning
==========  ==========  ==========================================================
gm          S           transconductance
ro          Ohm         output resistance, 1/gds
noise       A/sqrt(Hz)  drain-current noise density at 1 MHz, white and flicker
vnoise      V/sqrt(Hz)  the same, referred to the gate (noise/gm)
sigma_vt    V           Pelgrom's sigma VT of the whole device
vgs         V           gate-source voltage; a maximum is the usual gate drive
length      um          L; a single value fixes it
width       um          total W
==========  ==========  ==========================================================

The answer is the device of least gate area W L on the 10 nm grid, with
W >= 0.15 um and L >= 0.13 um, and the VGS at which it carries IDS. Fingers
are added only when one finger of at most 10 um can't meet the limits, and
then the fewest that can (1, 2, 3, 4, 6, 8 and so on up to 64). A fixed VGS is
refused because the width grid can't meet it exactly. A VGS maximum gives the
narrowest device that carries IDS at or just below that drive. Each option
may be given once, and a repeated one is refused.

The search samples 40 lengths, and at each length it finds the least finger
width that meets every limit. Each limit is split into one condition per
bound, and a VGS range gives two more (IDS is reached at the upper end, and
not exceeded at the lower one). Every condition is evaluated at 64 widths
about 7% apart, and each change from failing to holding is bisected down to
the 10 nm grid. The least feasible width is then either the narrowest width or
one of these changes, so a window that a minimum and a maximum leave between
two samples (a gm window, or a gm minimum with an ro minimum) is found as well.
A condition is taken to change at most once between neighbouring samples.

Area over L can have two low regions, where one limit sets W at short L and
another at longer L. The length is therefore refined on every grid point
between the neighbours of each sampled length whose area is no larger than
that of either neighbour, and the least area of all of them is the answer.
For example, an ss NMOS at VDS = 0.3 V and IDS = 2 uA with gm >= 40 uS and
noise <= 1 pA/sqrt(Hz) has one low region at L = 0.13 um (W = 3.98 um, set by
the noise limit) and one at L = 0.43 um (W = 1.18 um, set by the gm limit),
where the area is 2% less. The search returns the second (query
``example_two_dips``).

Every answer is confirmed by an ngspice operating point of the device alone
and a ``.noise`` run at the noise frequency. The error of IDS, gm, ro, noise
and vnoise (table against ngspice) is reported, and so is the ngspice value
against each gm, ro, noise and vnoise limit of the request. The command fails
when ngspice misses one of these limits by more than 5%, the agreement
tolerance of the tables. Sigma VT is not simulated. For example::

    python3 -m sizer size --type nmos --corner ss --vds 0.05 --ids 16u --vgs-max 1.08
    python3 -m sizer size --type nmos --vds 0.3 --ids 40u --gm-min 400u --length-max 1
    python3 -m sizer size --type pmos --vds 0.6 --ids 20u --gm-min 200u --sigma-vt-max 2m

4 Query files
-------------

The queries of a block are committed in ``sizer/queries/<block>.toml`` with one
``[[device]]`` entry each (name, type, corner, vds, ids, an optional
``[device.limits]`` table and the recorded ``[device.answer]``). ``make sizing``
sizes every committed query again and fails when W, L or the finger count
differs from its record, when VGS moves by more than 1 mV, or when an error
moves by more than 0.5 points or exceeds 5%. ``python3 -m sizer record FILE``
writes fresh answers into a file. ``sizer/queries/example.toml`` shows the
format.

5 Agreement bench
-----------------

The sign-off bench ``sizer`` runs ``python3 -m sizer agreement`` at each
corner. It fills both tables through the corner's model header, then draws 200
queries with a fixed seed around random reference devices inside the grid
(VGS from 0.2 V and VDS from 20 mV up to the corner supply), so that every
query has an answer. A query agrees when IDS and gm both lie within 5% of its
ngspice operating point. The bench prints ``agreement_pct``, ``misses`` and
``worst_error_pct``, lists every miss in ``misses.csv`` and every query in
``queries.csv`` of its run folder, and exits non-zero when a simulation fails.
Sigma VT is not part of these queries, because the bench fits no mismatch.

A noise query bounds the drain noise at 1 MHz, white and flicker, from above.
The figures of one run of ``python3 -m sizer agreement`` at tt_1v20_27c, with
the model header and supply of the sign-off bench, are given in the following
table. The sign-off run gives the figures of every corner.

============  =========  ======  =============  ========
Corner        Agreement  Misses  Worst error    Run time
============  =========  ======  =============  ========
tt_1v20_27c   100 %      0       0.90 %         23 s
============  =========  ======  =============  ========

6 Speed
-------

``make sizer-bench`` times the look-up against warm ngspice operating points
of the same devices at tt. It sizes the 60 queries that the agreement bench
draws with seed 7, loads the answers into one ngspice of the shared library
(libngspice) in the same process, and moves every gate and drain bias by up
to 30 mV with ``alter`` between points. The first operating point of each
circuit is not timed. A timed point covers the ``alter`` commands, the ``op``
and the read-back of IDS and gm. The look-up is timed at the same biases, as
200 single points of the first device (one call each) and as 20 rounds of the
whole batch (one call per device type). Both sides give IDS, so the bench also
reports how far they differ, and it fails when they differ by more than 5%.
The figures are written to ``build/sizer/tt/benchmark/benchmark.json``.

The figures of one run on the 8-core build machine (host ``vm``, tables of
``make tables``) are given in the following table. All times are medians.

==================================================  ============
Figure                                              Value
==================================================  ============
sizing query, median of 60                          16.6 ms
sizing query, slowest                               94.9 ms
look-up, one point per call                         9.41 us
look-up, per device in a batch of 60                7.60 us
look-up, per point in a call of 10000               3.46 us
warm ngspice .op, one device                        79.8 us
warm ngspice .op, per device in a batch of 60       56.8 us
ratio, one device                                   8.5
ratio, batch of 60                                  7.5
IDS difference, worst, batch                        1.02 %
==================================================  ============

A look-up is thus 8.5 times as fast as a warm ngspice operating point one
device at a time, and 7.5 times in a batch of 60. The gain of the sizer lies
in the search rather than in the single look-up. A median sizing query
evaluates the tables at about 4700 points (VGS solves included) in a few
vectorised calls. Both tables
of a corner hold 30 MiB of samples and 36 MiB of spline coefficients in
memory. A fill of both tables, the flicker check and the Pelgrom fit takes
about 19 s per corner.

7 Make targets
--------------

The targets of the sizer are listed in the following table.

=============  ==================================================================
Target         Action
=============  ==================================================================
tables         fills the tables and the Pelgrom fit at tt, ss and ff
sizer-test     fills the ss tables when stale, then runs ``tests/test_sizer.py``
sizer-bench    times look-ups against warm ngspice operating points at tt
sizing         checks every committed query against its record
=============  ==================================================================
