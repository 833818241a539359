Bias generator
==============

The bias generator is the next release. It replaces the bench's 50 uA reference at ``iref`` with an
npn13G2 constant-gm core (two npn13G2 at an emitter ratio n with a resistor R, so g_m = ln(n)/R), a
start-up circuit and distribution mirrors of lv MOS devices. The cell ``lna_top`` joins it to the LNA,
and ``signoff/bias.toml`` will hold both to the locked rows of ``signoff/bias.limits.toml``.

Requirements
------------

- A pMOS mirror stacked over an npn pair needs V_SG + V_BE, about 1.56 V at the cold corner, which a
  1.14 V supply can't give, so the core must be a low-voltage arrangement. That choice gets a design
  review of its own before it is built.
- Every core branch must fit the supply at ss and wcs, -40 C and 1.14 V. A branch that needs V_BE plus
  0.30 V asks 0.87 + 0.30 = 1.17 V there, so it would leave the core unstarted while every locked corner
  passes.
- The generator's op and startup benches and every ``lna_top`` bench are run at the crossings of the
  specification's ranges as well as at the locked corners, ss and wcs at -40 C and 1.14 V among them,
  and held to the same limits. Until that run exists, ``brief:bias:generator:crossings`` stays in
  ``signoff/pending``.
