amiplan datasheet
=================

amiplan is a self-timed, power-balanced dynamic NOR-NOR programmable logic
array on SKY130 for smart-card security controllers. It computes three
functions of the dual-rail inputs a, b and c:

- s = a xor b xor c
- d = ab + ac + bc, the majority
- p = a'c + bc' + ab', the even-parity predictor, so that s xor d xor p = 0

Every evaluate phase discharges exactly seven of the eight minterm lines, the
three miss lines and one column of each output pair, all into identical
loads, so the array draws the same supply charge in every evaluate and
precharge phase whatever the input vector. A 4-phase bundled-data handshake
sequences the array, and an alarm block on the logic supply flags a word that
is not a valid code and a rail that moves while a request is open.

Block diagram
-------------

.. code-block:: text

    a_t a_f b_t b_f c_t c_f       term0..term7, hit_term        s_t s_f d_t d_f p_t p_f
    ------------------> AND PLANE -------------------> OR PLANE -------------------> ALARM BLOCK --> alarm
                        12 rows: 3 miss, 8 minterm, hit  6 columns x 8 positions        (vlogic)
                           ^       | miss_a miss_b miss_c   ^
          eval eval_b release      | hit_term               | eval
    req, rst_n ------> HANDSHAKE: C1, release detector, replica OR column, C2 ----------------------> ack

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Netlist in the benches
   * - AND-plane line, footed and predischarged, with MOS padding
     - cells/amiplan_and_line.spice
     - extracted from the drawn plane
   * - NAND-inverter interplane buffer with keeper
     - cells/amiplan_buffer.spice
     - extracted from the drawn plane
   * - AND plane, 12 rows
     - cells/amiplan_and_plane.spice, layout/and_plane.py
     - extracted (Magic, capacitance only)
   * - Keepered OR column with output inverter
     - cells/amiplan_or_column.spice
     - schematic with estimated wire loads
   * - C-element with reset
     - cells/amiplan_celement.spice
     - schematic
   * - Handshake with replica column
     - cells/amiplan_handshake.spice
     - schematic
   * - Alarm block
     - rtl/amiplan_alarm.sv
     - synthesised to sky130_fd_sc_hd cells by ``make alarm``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Supply
     - Description
   * - a_t a_f b_t b_f c_t c_f
     - in
     - vlogic
     - Dual-rail inputs, all low between vectors
   * - req
     - in
     - vlogic
     - Request, 4-phase
   * - ack
     - out
     - vdd
     - Rises after the outputs are valid, falls after they are back at the
       spacer
   * - s_t s_f d_t d_f p_t p_f
     - out
     - vdd
     - Dual-rail outputs, all low between vectors
   * - rst_n
     - in
     - vlogic
     - Active-low reset of the handshake and the alarm block
   * - alarm
     - out
     - vlogic
     - Sticky alarm, cleared only by rst_n
   * - vdd, vss
     - supply
     -
     - Array supply and ground
   * - vlogic
     - supply
     -
     - Alarm block supply, which also holds ack and eval low during reset

Operation
---------

A handshake starts from the spacer, with every rail low, req low and ack low.
Your environment must keep to these rules:

- Set one rail of each input pair at least 200 ps before req rises, and hold
  the rails until req falls.
- Return the rails to the spacer after req falls, and raise the next code
  only after ack has fallen.
- Read the outputs at ack rise. They stay valid until req falls.

Req rise sets C1, which raises eval after eval_b has fallen. The AND plane
evaluates, and release rises once all three miss lines have fallen, plus a
margin chain, so that the OR plane sees only the kept term. Ack rises after
the replica column's output, plus the ack margin chain. Req fall clears C1,
release falls before eval and eval falls before eval_b rises. Ack falls once
eval is low, the replica output has fallen and every miss line is high again.

An incomplete code (a pair at 00) never releases the OR plane, so ack never
rises. A code with a pair at 11 discharges every minterm line and gives an
all-zero word, which the alarm block flags.

Power-up and reset
~~~~~~~~~~~~~~~~~~

Bring vlogic up before vdd and hold rst_n low until vdd has settled. Reset
clears both C-elements, and a vlogic-powered inverter of rst_n holds ack and
eval low while vdd ramps. The alarm block is cleared by rst_n and arms at the
first req rise after reset.

Alarm block
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Detector
     - Catches
     - How
   * - Word capture
     - A captured word that is not a valid code
     - Six flip-flops capture the raw rails at ack rise. The pair and parity
       check of that word is taken into a sticky register at the next ack
       rise, so it shows by the following handshake's ack rise
   * - Pair at 11
     - A rail that rises on the wrong side
     - A NAND2 of each pair sets a latch made of gates, cleared only while
       req is low
   * - Rail lost
     - A high rail that dips or falls, and a low rail that rises and recovers
       while req is high
     - Per rail, one latch records that the rail has been high and a second
       is set when the rail is then low while req is still high

Any detector sets the sticky alarm, which only rst_n clears. The
asynchronous detectors are loops of gates, because a flip-flop clocked by a
rail, or a set pin, needs more pulse width than an upset gives. Every rail
drives the same three cells (a dfrtp_1 D pin, a clkinv_1 and one input of a
nand2_1), and the replica column carries the same load.
