Sequencer bench
===============

The ``logic`` bench of the sign-off configuration runs two Icarus benches of rtl/wake_sequencer.sv
through benches/logic/logic.tcl. The reset test drives the sequencer's inputs unknown under the
power-on reset and counts the outputs that stay unknown, for the row logic_reset. The sequence test,
benches/logic/sequence_test.sv, drives the sequencer around the channel model of
model/front_end_model.sv with its parameters at tt, checks every step against the clock count and
the model's output, and prints the number of checks and of failures, for the row logic_bench.

Checks
------

Each wake-up of the sequence test counts clock edges from its start to the reset release, from the
release to the bypass release and to ready, against HOLD, BYPASS_LAG and READY as the sequencer
sets them. Where the channel model has run long enough in the range to give its settled levels, the
test also holds the model's differential baseline within 1 % of full scale of its settled level when
ready rises, and a 60 fC pulse injected then within 2 % of the settled pulse, which are the wake-up
limits of the specification.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - power-up with enable high
     - outputs known and the sequence held while the power-on reset is low, then the whole hold
   * - range change while awake, both directions, twice
     - ready falls and reset rises after the synchroniser, the new range applied, the whole hold, and
       the model's output at ready in the new range
   * - enable low while awake
     - reset and bypass set and ready cleared at once, with no clock edge, and held in sleep
   * - wake from sleep
     - the whole hold and the model's output at ready
   * - enable low at every phase
     - enable falls at each clock edge from the first to two edges past ready, and every line acts at
       once and stays in sleep
   * - power-on reset while awake
     - every line acts at once, then the whole hold and the model's output at ready

The planted fault fault_logic (tests/faults/logic_ready_early.patch) sets ready one clock cycle
early, and the sign-off requires the logic_bench row to fail with it. A run of the bench on the
patched sequencer gave 8 failures of 188 checks, all in the count from the release to ready.

Limits of the model
-------------------

The model's wake-up is one time constant from enable, 0.25 us at tt, fitted from a block run. On
transistors the baseline settles after the reset and bypass releases, 2.12 to 2.27 us after enable
(wake bench, extracted core), and READY was raised to 28 cycles for that reason (design review,
DR27). The model's output at ready therefore checks the order of the sequence and the levels the
model gives, while the wake bench holds the transistors' wake-up.
