Decimator
=========

``athlix_sinc3`` (``rtl/athlix_sinc3.sv``) is the sinc3 decimate-by-128 filter that follows the
modulator on the 1.2 V supply, in SystemVerilog on sg13g2_stdcell. It takes ``dout`` on the
falling edge of ``clk_l``, half a period after the comparator's decision, and gives a 22-bit
word every 128 clock periods (8 kHz at 1.024 MHz).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk_l``
     - in
     - modulator clock from ``athlix_dsm``; every register runs on its falling edge
   * - ``en_l``
     - in
     - enable from ``athlix_dsm``, asynchronous; low clears every register
   * - ``rst_n``
     - in
     - chip reset, asynchronous, active low
   * - ``dout``
     - in
     - modulator bit, settled within 30 ns of the rising edge of ``clk_l``
   * - ``data[21:0]``
     - out
     - the latest word, unsigned: 0 for all zeros, 2^21 for all ones, 2^20 at zero input
   * - ``data_strobe``
     - out
     - high for one period of ``clk_l`` as each ready word is loaded
   * - ``data_ready``
     - out
     - high from the first settled word until ``en_l`` or ``rst_n`` falls

Every output changes on the falling edge of ``clk_l``. Read ``data`` on the next rising edge,
or on any edge while ``data_strobe`` is high. The flow constrains the outputs for a reader that
takes them within 100 ns of the following rising edge.

A word maps to the input as ``vin = (data / 2^20 - 1) x 0.4 V / g``, where
``g = gm1 x 0.4 V / Id1`` is the modulator's gain at that corner (see the datasheet). The gain
is not trimmed here, and the chip is expected to calibrate it.

Filter
------

Three integrators run at the clock rate and three differentiators at the word rate, all 22 bits
wide and wrapping, which is exact because a word never exceeds 2^21. With the first sample
taken after the release numbered 0, word k is the sinc3 sum over samples 128 k - 385 to
128 k - 4 (382 samples, one register of delay for each integrator).

Enable and reset
----------------

``en_l`` is asynchronous to ``clk_l``, and the chip may stop the clock while the modulator is
powered down. The decimator obeys these rules:

- ``en_l`` low clears the two-flop synchroniser, the integrators, the differentiators, the word
  counter, ``data``, ``data_strobe`` and ``data_ready`` at once, without a clock edge.
- The release is synchronous. The synchroniser's output rises at the second falling edge of
  ``clk_l`` after ``en_l`` rises, and every register leaves reset on the edge after it, which
  takes sample 0.
- Words are counted from the release. Word 3 still reaches one sample back before it, so
  ``data_ready`` rises with word 4, 512 samples after the release. Its first sample, sample
  127, comes about 130 periods after ``en`` rises, far past the modulator's 4 us wake-up. It falls with ``en_l``.
- ``rst_n`` low clears the same registers asynchronously.

A word before ``data_ready`` is not loaded, and ``data`` stays 0.

Verification
------------

The ``decim`` bench (``bench/decim.py``) runs two Icarus testbenches on the RTL and on the
routed netlist from ``make flow`` (zero delay, the kit's cell models):

- ``bench/decim_tb.sv`` drives the real-number model into the decimator at DC inputs and a
  tone, with ``en`` changed at random phases of the clock (fixed seeds), the clock stopped high
  and low during a power-down, ``en`` low for less than one period and ``rst_n`` pulsed during a
  conversion. It checks every word and the level of ``data_ready`` and ``data_strobe`` at every
  edge against a reference written in the bench, which works out the release edge and the first
  ready word by itself.
- ``bench/decim_reset_tb.sv`` starts from unknown registers and checks that every output bit is
  0 or 1 after ``rst_n`` falls and after ``en_l`` falls at several points of a conversion.

``en`` and ``rst_n`` change at least 20 ns away from either clock edge in the bench, because the
synchroniser may take either edge inside that window. Changes inside it are not exercised.

The flow (``flow/run.sh``) takes the RTL through the kit's stock OpenROAD flow with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% early and late derate. The
``flow`` bench times the routed netlist with each corner's Liberty in turn. The asynchronous
release of ``en_l`` and ``rst_n`` is bounded at 100 ns, which every register meets well before
the synchroniser lets go two edges later.
