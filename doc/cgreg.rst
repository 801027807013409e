=====================
The routed block cgreg
=====================

cgreg is a small clock-gated register that places ug_latp_1 among the kit's hd cells and
routes it, so that signoff's ``routed`` can check the double-height site, the rails and the
pins in a real block. It holds two 8-bit words of ug_latp_1. Each word is written through
its own clock gate, sky130_fd_sc_hd__dlclkp_1, until ug_icgp_1 exists. Kit flops register the
write data and the read data, and a kit decoder and read mux sit around the latches.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - clock, 10 ns in the block's constraints
   * - we, waddr
     - input
     - write enable and word address, decoded and taken by the clock gates at the rising edge
   * - wdata[7:0]
     - input
     - write data, registered on the rising edge
   * - raddr
     - input
     - read word address
   * - rdata[7:0]
     - output
     - read data, registered on the rising edge

A clock gate's latch is open while clk is low, so it takes its word's enable, we & waddr or
we & !waddr, before the rising edge and holds it through the high phase. A write taken at a
rising edge therefore opens the word's latches in the high phase after that edge, while the
same edge registers wdata, and they close on the falling edge with the registered data. A
read at a rising edge returns the word as the writes taken at earlier edges left it. The read
mux and its flops see the latches' Q.

``tests/cgreg.test`` simulates the RTL in Icarus with the kit's Verilog of its hd cells
(``-DFUNCTIONAL``, with a unit delay in each flop) and ``verilog/ug_latp_1.v`` (with its
specify delays). The testbench ``tests/cases/cgreg/cgreg_tb.v`` changes the inputs 2 ns after
each rising edge (the block's input delay). It makes 18 one-cycle writes to both words, back
to back, alternating and between idle cycles, and checks 32 registered reads against a model
of the port table. All 32 are right. The same test applies
``tests/cases/cgreg/registered_enable.patch``, a deliberate test bug that decodes the enable
from registered we and waddr, to a copy of the RTL. Its clock gates open a word one cycle
late, when wdata has moved on, and 28 of the 32 reads are wrong. The test simulates the RTL,
not the routed netlist.

Flow
====

``make block`` runs OpenROAD-flow-scripts (``$FLOW_HOME/Makefile``) on the sky130hd platform
with ``blocks/cgreg/config.mk``, in ``build/blocks/cgreg/``. The platform is used where it
lies. The configuration adds:

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - ``ADDITIONAL_LEFS``
     - ``lef/ugard_dbl.lef`` (the site), ``lef/ug_latp_1.lef``
   * - ``ADDITIONAL_LIBS``
     - ``lib/ugard__tt_025C_1v80.lib``
   * - ``ADDITIONAL_GDS``
     - ``build/gds/ug_latp_1.gds``
   * - ``ADDITIONAL_SITES``
     - ``ugard_dbl``
   * - ``DONT_USE_CELLS``
     - ug_latp_1 and the kit's twins ``sky130_fd_sc_hd__dl*`` and ``sky130_fd_sc_hd__sdlclkp*``
       (design review DR-14); the RTL instantiates the cells it uses
   * - ``CORE_UTILIZATION``, ``CORE_MARGIN``
     - 30%, 4 um
   * - ``PRE_PDN_TCL``, ``POST_PDN_TCL``
     - the PDN hooks below
   * - ``OR_SEED``
     - 1

``initialize_floorplan -additional_sites ugard_dbl`` lays a ugard_dbl row every 5.44 um on
an R0 hd row, alternately N and FS. Detailed placement puts each ug_latp_1 on one of them,
with hd rows of kit cells beside, above and below it.

PDN hooks
=========

The platform's PDN script makes a met1 followpin rail from every row. Once double-height rows
exist it puts VPWR on a rail where the hd rows need VGND. ``blocks/cgreg/pre_pdn.tcl`` takes
the ugard_dbl rows out before ``pdngen``, and ``blocks/cgreg/post_pdn.tcl`` lays them again
after it, with the same names, origins, orientations and site counts.

Rail test
=========

``blocks/check_rails.tcl`` (``ugard_rails::check``, run in OpenROAD by
``blocks/rails_of_odb.tcl``) takes every placed instance's supply pins and the block's met1
special wires. Each port of a VGND or VPWR pin must have a met1 shape on a rail of its own net
(with an overlap of nonzero area) and no shape on a rail of another supply net. Each bad pin
gets a line naming the instance, its master, the pin, its net and the rail's net and y, and
the test then fails. A block with no supply pin, no met1 rail or an unconnected supply pin
fails too. The rule is per port and not per shape, because ug_latp_1's VPWR has met1 stubs
that only touch the rail's edge.

``make block`` runs it twice. After the floorplan (with the PDN) only the tap cells are placed,
and that is where a wrong PDN shows, in seconds. On the routed block every cell is placed.
``make block-rails`` runs the floorplan alone from scratch, in a folder of its own, and then
the rail test. It is the command of the fault ``no_pdn_hooks``
(``tests/faults/no_pdn_hooks.patch``), which drops the two hooks from ``config.mk``. Without
them the floorplan puts the hd tap cells' VGND on VDD rails, for example
``TAP_TAPCELL_ROW_22_21 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND, net VSS: on the VDD rail at y
43.520 um``, 15 pins in all. ``tests/rails.test`` covers the test on hand-written DEFs: a good
floorplan, rails of the two nets swapped, a cell one hd row off, a rail split between the
nets in both orders, a pin just on and just off a rail's edge, a pin on no rail, and a missing
or garbled input.

Results
=======

``make block`` on the tree of commit 6831b22 (the RTL that takes the word enables
unregistered) took 52 s of wall time on 8 cores. The flow's own stages took 30 s, of which
the detailed route took 5 s.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances (fill and tap cells included)
     - 355
   * - ug_latp_1, dlclkp_1, dfxtp_1
     - 16, 2, 16
   * - kit tap cells (tapvpwrvgnd_1)
     - 30
   * - port buffers the resizer added (clkdlybuf4s25_1), on 11 inputs and 8 outputs
     - 19
   * - clock buffers (clkbuf_4), of clock tree synthesis and its delay buffers
     - 15
   * - design area, utilization
     - 1109 um2, 45%
   * - worst setup slack, total negative slack (tt, 10 ns)
     - 0.00 ns (a latch borrowing 0.32 ns of its 4.83 ns), 0.00 ns
   * - worst hold slack
     - 0.50 ns
   * - rail test after PDN, on the routed block
     - 60 pins of 30 instances, 710 pins of 355 instances, on 19 met1 rails

The worst setup path runs from a wdata_q flop to a ug_latp_1 whose GATE rises 0.32 ns before
the data arrives, so OpenSTA reports it as time borrowed and its slack as zero.

The rows of the routed block alternate N and FS every 5.44 um. Each ug_latp_1 stands with its
VGND on an R0 hd row, FS cells mirrored, and kit cells lie beside, above and below it
(``final_placement`` in the flow's reports).

Run twice from scratch on the same tree, the flow gave the same database at every stage, the
same final Verilog and DEF and the same routability report (sha1sum of each); the final GDS
files differed, and were not compared shape by shape.

In ``signoff run signoff/ugard.toml --only routed`` on the same tree, ``routed`` passes: the
block uses ug_latp_1 as now drawn, Magic's full rules and the kit's KLayout deck find no
violation in the whole block, where kit cells abut ours above and below, and LVS matches 1170
devices. That run judged nothing else; the faults ``no_pdn_hooks`` and ``swap_d_gate`` are
judged in the full run of ``make test``.

Routability
===========

``tools/routability`` reads the final Verilog netlist, the detailed router's log and the cells'
LEF. ``make block`` prints it into ``build/blocks/cgreg/routability.txt``. The figures below
are of the ``make block`` run of commit 6831b22 above.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ug_latp_1 instances, signal pins, pins connected
     - 16, 48, 48
   * - nets that reach ug_latp_1's pins
     - 28
   * - detailed route, iterations
     - 2 (both optimization)
   * - violations after each iteration
     - 3, then 0

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - met1 of signal pins and obstructions
     - horizontal met1 tracks free from edge to edge, supply metal aside
     - the same, supply counted
   * - ug_latp_1
     - 3.22 x 5.44
     - 0.85 um2, 4.9% of the cell
     - 14 of 16
     - 10 of 16 (4 in the lower row, 6 in the upper)
   * - sky130_fd_sc_hd__dlxtp_1
     - 5.52 x 2.72
     - 0.71 um2, 4.7%
     - 6 of 8
     - 4 of 8
   * - sky130_fd_sc_hd__dlclkp_1
     - 6.44 x 2.72
     - 0.80 um2, 4.6%
     - 7 of 8
     - 5 of 8

A track is free when a 0.14 um met1 wire on it keeps 0.14 um from every shape of the cell.
The drawn ug_latp_1 of commit 9d54ff1 joined its drains by six vertical met1 straps (3.14 um2,
17.9% of the cell) and left no track free with the supply counted. The redrawn cell wires on
poly and li1 with two horizontal met1 jumpers in its lower row (tracks at y = 1.53 and
2.21 um), so it leaves 4 tracks free in the lower row and 6 in the upper, against 4 for
dlxtp_1's one row. At 45% utilization the block is small, so the router's clean finish shows
little about a denser placement.
