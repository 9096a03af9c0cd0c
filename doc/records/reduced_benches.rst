Reduced block benches
=====================

The control, write and read margin benches and the model's ``read_path`` block run each
simulate the control, the row decoders, the drawn column, the senses, the line loads and kit
flip-flops as output loads. Every address in these benches is fixed, so most of each decoder
never switches. We cut the decoders down to the devices on the timed path and the output
flip-flops down to their input stage, and chose the integration method and step cap of each
bench again.

Reduction
---------

Each decoder becomes ``decoder_path`` (``benches/decoder_path.inc``):

- The selected row's ``wordline_driver``, with both predecoded inputs tied to the supply,
  where the predecoders hold them, and the 9 fF EN wire.
- The enable devices of the 15 other drivers as the load on EN. In each of them one
  predecoded input is low and holds WLB at the supply, so MPE sits between supply and
  supply and MNE sits over the NMOS stack that the inputs leave open.
- The unselected wordlines held at VSS.

The predecoders are left out because they switch on no timed path. The NMOS stacks below MNE
must stay. A first cut that tied MNE's source to a floating node made EN 26 ps faster at ss
and 125 C and moved the write end margin by 11 %. Between cycles the open stack leaks its
nodes to ground when hot, so MNE turns fully on at each EN rise and its channel charge loads
EN. When cold the nodes stay up. The 15 drivers fall into three groups (3 rows that share the
upper line, 3 that share the lower line, 9 that share neither), and each group is one device
with ``m``. That gives the same currents and junctions as separate devices.

The kit's ``sg13g2_dfrbpq_1`` on RD0 and RD1 is replaced by ``flop_load`` from
``benches/flop_load.inc``, on the load supply as before.

Each bench includes its reduction from one file. The full version swaps that one include for
its counterpart under ``benches/records/``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Reduced include
     - Full include
   * - control
     - ``benches/control_reduced.inc``
     - ``benches/records/control_full.inc``
   * - write
     - ``benches/write_reduced.inc``
     - ``benches/records/write_full.inc``
   * - read_margin, model ``read_path``
     - ``benches/read_path_reduced.inc``
     - ``benches/records/read_path_full.inc``

Method and step cap
-------------------

Every run is capped by the step on ``tran`` almost everywhere, so its cost is the number of
steps times the Newton iterations per step. The configuration runs gear at reltol 1e-4. We
kept that reltol and let each deck set trapezoidal integration with its own cap. We took the
cheapest cap at which half the cap moves every figure by under 1 %, at the nominal sample of
every corner and temperature that the bench's rows use.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
     - Worst move at half the cap
   * - control
     - gear, 10 ps
     - trapezoidal, 20 ps
     - write end 0.6069 against 0.6125 ns at ss, -0.92 %
   * - write
     - gear, 10 ps
     - trapezoidal, 40 ps
     - 0.1801 against 0.1803 ns at ss and 125 C, -0.09 %
   * - read_margin
     - gear, 10 ps
     - trapezoidal, 10 ps
     - port 1 margin 0.1866 against 0.1856 ns at sf, +0.58 %
   * - model ``read_path``
     - gear, 10 ps
     - trapezoidal, 5 ps
     - strobe width 0.1808 against 0.1803 ns at ff, +0.27 %

Two of the old settings were not converged. Gear at 10 ps moved the read margin at sf by
+1.6 % at half the cap (0.1896 against 0.1865 ns), and the model block's strobe width at ff
by +1.2 % (0.1842 against 0.1819 ns), both on the reduced decks. Trapezoidal at 20 ps failed
the same way there (+1.9 % and +1.1 % at fs), and trapezoidal at 15 ps left 0.96 % on the read
margin at sf, too close to the limit to use. For the control, trapezoidal at 40 ps also stayed
under 1 % at ss, but with 8 % fewer iterations than at 20 ps it was not worth the 0.9 % that
the write end moved.

Three mismatch samples of every control row (ss, sf and ff, each also at -40 C), of
``write_time`` and of ``replica_margin`` ran with the new settings, and no run was void.

Comparison with the full benches
--------------------------------

Both versions ran with the chosen settings at the nominal sample. A figure may move by 1 %,
a time margin under 0.5 ns by 5 ps, a level in volts by 1 % of the supply, and an error
count not at all. Every printed figure of every bench is within these limits. The row
figures follow.

.. list-table::
   :header-rows: 1

   * - Point
     - Figure
     - Reduced
     - Full
     - Difference
   * - control, ss
     - end_margin_ns
     - 0.6069
     - 0.6091
     - -0.0022
   * - control, ss
     - order_ns
     - 0.1867
     - 0.1861
     - +0.0007
   * - control, ss
     - strobe_swing
     - 1.0037
     - 1.0039
     - -0.0002
   * - control, ss, -40 C
     - end_margin_ns
     - 0.5117
     - 0.5128
     - -0.0011
   * - control, ss, -40 C
     - order_ns
     - 0.2060
     - 0.2061
     - -0.0001
   * - control, ss, -40 C
     - strobe_swing
     - 1.0131
     - 1.0129
     - +0.0003
   * - control, sf
     - end_margin_ns
     - 1.4367
     - 1.4380
     - -0.0013
   * - control, sf
     - order_ns
     - 0.1619
     - 0.1617
     - +0.0002
   * - control, sf
     - strobe_swing
     - 1.0007
     - 1.0008
     - -0.0002
   * - control, ff
     - order_ns
     - 0.0842
     - 0.0837
     - +0.0005
   * - control, ff
     - strobe_swing
     - 0.9938
     - 0.9943
     - -0.0004
   * - write, ss, -40 C
     - time_ns
     - 0.1870
     - 0.1872
     - -0.0002
   * - write, ss, 125 C
     - time_ns
     - 0.1801
     - 0.1802
     - -0.0001
   * - read_margin, ss
     - margin_ns, ports 0 and 1
     - 0.2468, 0.2470
     - 0.2468, 0.2471
     - 0.0000, 0.0000
   * - read_margin, sf
     - margin_ns, ports 0 and 1
     - 0.1868, 0.1866
     - 0.1868, 0.1866
     - 0.0000, 0.0000

The control read 0 bits wrong at every point in both versions, and the read margin bench 0.
Among the other control timings the largest move is 0.46 ps (0.54 %) on ``read_first_ns`` at
ff. The lowest SAEB level lies within 15 mV of ground and moves by up to 0.6 mV (at ff), which
is why levels are held to a share of the supply, as their row figure ``strobe_swing`` is. In
the model's ``read_path`` block run the largest move at every corner is on clock to wordline,
by at most 1.6 ps (0.24 %, at fs), and the replica delay, strobe width and strobe to output
move by under 0.2 ps.

Run time
--------

One run at ss and the nominal sample, on one thread, with a load average of 3.1 to 3.7 on
the 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Iterations
     - CPU seconds
   * - control
     - 1168 to 579
     - 7966 to 4710
     - 69.2 to 16.8
   * - write
     - 660 to 477
     - 2219 to 1050
     - 10.4 to 3.8
   * - read_margin
     - 904 to 498
     - 1851 to 1815
     - 14.7 to 6.3
   * - model ``read_path``
     - 904 to 498
     - 2882 to 5103
     - 24.7 to 17.7

At these times the 200 control runs, 100 write runs, 100 read margin runs and 15
``read_path`` runs of a CI take about 77 CPU-minutes in place of about 280. The model block
takes more iterations than before because its cap had to be halved.

Reproducing
-----------

``make record-reduced-blocks`` runs the comparison and ``make record-reduced-convergence`` the
runs at half the cap. Both use ``signoff sim`` at the nominal sample, so the drawn column is
the one extracted by Magic in every run, and both print every figure with the difference and
fail when one moves too far. They take about four and three minutes with three simulations at
a time.
