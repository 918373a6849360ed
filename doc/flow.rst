Sequencer through the OpenROAD flow
===================================

flow/flow.tcl takes the wake-up sequencer through the stock OpenROAD flow of the machine on
sky130hd, from synthesis to the final layout, and then times the routed block with OpenSTA. It
runs from the project's root as ``make flow``, which works in build/flow, and as the ``flow``
bench of the sign-off configuration, which works in the bench's run folder. The flow needs
absolute paths, so the script writes a small configuration into its work folder that names the
project's root and includes flow/config.mk. Nothing is written under FLOW_HOME, and the flow's
results are not kept in the repository.

Flow
----

The flow reads rtl/wake_sequencer.sv with KIT_CLOCK_GATE defined, so the counter's clock gate
is the kit's sky130_fd_sc_hd__dlclkp_4. Synthesis maps to the typical library. Placement, clock
tree and routing repair timing with the slow and fast libraries loaded together, and repair hold
to 0.1 ns beyond zero so that the derate of the final timing does not undo it. The floorplan
sizes the core for 20 % utilisation by the synthesised cells. The clock tree builder gives the
gated clock a tree of its own behind the clock gate.

The constraints in flow/wake_sequencer.sdc describe the block as the channel uses it.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 40 ns clock, 0.1 ns uncertainty
     - 25 MHz from the bench
   * - enable, range
     - false path
     - asynchronous, each enters through a two-flop synchroniser
   * - power_good
     - false path
     - asynchronous clear of every flop, whose release the counter's closed clock gate shields
   * - reset, bypass, ready, range_applied
     - output delay of 20 ns late and 0 ns early, 20 fF load
     - ready is sampled on clk outside the block, and the others drive the channel's switches

Enable clears the flops through the same gate as power_good, so the false path from enable also
covers its asynchronous clear.

Timing and violations
---------------------

The script reads the detailed router's violation count from the route step's metrics. It then
times 6_final.odb with the constraints above and the parasitics that OpenRCX extracted at the
end of the flow, one corner at a time in its own OpenROAD session, first with the slow library
(ss, 1.60 V, 100 C) and then with the fast one (ff, 1.95 V, -40 C). Clocks are propagated, and
delays are derated by 0.95 on early paths and 1.05 on late paths. The printed setup and hold
slacks are the worst of the two corners. The script exits with an error when the flow stops,
when OpenSTA reports an error, or when any figure is missing or not a finite number.

Results
-------

The figures come from ``signoff sim signoff/cowrie_pulse.toml flow``, which took 1 min 42 s with
two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - slow
     - fast
     - Row
   * - routing violations
     - violations
     - 0
     -
     - flow_violations
   * - worst setup slack (ns)
     - setup_slack_ns
     - 17.108
     - 18.922
     - flow_setup_slack
   * - worst hold slack (ns)
     - hold_slack_ns
     - 0.526
     - 0.103
     - flow_hold_slack

The worst setup path ends at the range_applied output against its 20 ns output delay. The worst
hold path is the second stage of the enable synchroniser at the fast corner, where one flop drives
the next with no gate between them.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um2)
   * - flops (dfrtp_1)
     - 14
     - 350.3
   * - clock gate (dlclkp_4)
     - 1
     - 21.3
   * - logic gates and inverters
     - 36
     - 252.7
   * - clock tree buffers and inverter
     - 12
     - 155.1
   * - buffers that the flow adds at the ports and for timing
     - 8
     - 75.1
   * - tap cells
     - 44
     - 55.1
   * - all standard cells
     - 115
     - 909.6

Fill cells take the rest of the 3027.9 um2 core, whose standard cells fill 30 % of it. The die
is 58.3 um square.
