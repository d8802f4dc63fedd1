Design review cases that held
=============================

Cases from the second review of the plan (issue 6) that a run of this project
showed to hold. The table of every review finding, with the test or run that
covers it now, is doc/review.md (rows R2-1 and R2-2 for these two).

R2-1 A tap ring joined to vss only through the substrate
--------------------------------------------------------

Every p+ tap in the layout lands on the one substrate node in extraction, so a
ring or strap whose metal never reaches the vss rail still extracts onto vss.
A scratch copy of the first layout with M8's ring metal cut off the rail passed
DRC, LVS, extraction and the specification in ``signoff run``. The project's
``make check-layout`` now traces vss and vdd through li, metals, contacts and
vias only; a closed ring that stops short of the rail fails it
(``tests/test_layout_check.py::test_closed_unconnected_ring_fails_the_vss_trace``).

R2-2 A behavioural model that ignores enable passes a comparison run enabled
----------------------------------------------------------------------------

Gain, unity-gain frequency and slew are all measured with en high, so a model
without enable matches them. A copy of ``views/ota.va`` with its enable factor
held at 1 passed those and failed only the en 1-0-1 run: power-down output
0.9 V against 0.7 uV, enable-to-settle 0 against 0.32 us. The model comparison
(``tests/test_views_model.py``) now runs the en 1-0-1 bench and the open-loop
output limits beside loop and step, each with its tolerance.
