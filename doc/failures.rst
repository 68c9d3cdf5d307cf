Design failures
===============

Each failure met while building the macro, with its cause and its fix. A failure
that is not fixed yet says so, and its row stands in signoff/pending.

Controller
----------

d_cosim could not load the controller
   The model line named ``$ROOT/build/ctrl/...`` inside cells/ctrl_cosim.spice.
   signoff replaces ``$ROOT`` in bench decks only, not in listed cells, so the
   path stayed literal. The ``.model lo_align_ctrl_logic`` line now sits in each
   deck that uses the controller, and the cell refers to it by name.

Measures printed as figures
   Control-mode ``meas`` prints ``name = number``, which signoff judges as a
   figure. Every measure in the decks now writes to ``/dev/null`` or is read
   back with ``$&`` and echoed under its own name.

Figures with the bench name in front
   The first decks printed ``ctrl.code_error = ...``. signoff adds the bench
   name itself, so nothing was read. Decks print the bare name.

Slow controller bench
   ``tran 5p`` also capped the largest step at 5 ps, so 342 ns took 104 s. The
   step is now 50 ps, and the controller bench takes about 60 s.

Output name of the co-simulation library
   vlnggen names its library after the first argument ending in ``.v``, and
   with only ``.sv`` sources the name came out empty. The Makefile links the
   wrapper in as ``lo_align_ctrl_cosim.v``, and ``test -f`` catches a failed
   build, because vlnggen exits 0 on failure.
