Design failures
===============

Each failure met while the macro was designed, with its cause and the fix.

Post scripts found no waveform
------------------------------

The first whole-macro standby run printed no figure, because its post script looked for the waveform in
the project's root. A post script starts there, while the deck writes into its own run folder. The
scripts now take the folder from ``SIGNOFF_DIR``.

Precharge before the wordline was off at the end of a write
-----------------------------------------------------------

The write testbench at fs (1.08 V, 85 C) showed PCH_N falling 0.25 ns before the written row's wordline.
PCH_N was gated by WLENI, which lies upstream of the row path: WLENI still has to pass the row enable,
the low predecoder, the row gate and the wordline driver before a wordline falls, while PCH_N was only
two gates behind it. The equaliser would then have pulled the written row's low bitline up with the
wordline still on, the failure the design review had found for PRE_N alone. The gate now takes a dummy
wordline instead of WLENI: the same four stages on the row enable alone, with a wordline's gate load, so
it falls no earlier than any real wordline. PCH_N then fell 0.94 ns after the wordline in the same
testbench. The testbench stays as the project's row precharge_order at every corner.
