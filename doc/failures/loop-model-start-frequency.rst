Model started from the in-lock run's frequency
==============================================

The loop bench compared the model's phase-step response with the 0.5 us transistor step run, and started the
model at the oscillator frequency that the in-lock run's first fb periods showed. In the CI run on 9431581
(two-run form) that frequency was 675 ppm above N x fref at ss and 1,210 ppm above it at sc, although the settled
count put the preset within 0.02 % of the target. The in-lock run's reference meets the first fb edge, and the
pump corrects from that edge on, so its fb periods carry the proportional path's phase kick and not the tank's
start frequency. The model then started too fast and missed the transistor response by 20.98 % of the step at
ss and 25.51 % at sc, against the 20 % limit. At ss the sign was wrong as well: the step run's vctrl ended above
its preset.

The model now starts at the frequency error that the step run's own first two cycles show. Two model runs with
start frequencies 100 ppm apart give the model's response to that error, which is linear, and the error that
brings the model's phase errors onto the transistor's over cycles 1 and 2 is taken by least squares. The
transistor phase error of cycle 0 still starts the model. The in-lock run no longer gives a frequency, and the
whole transistor run of make loop-long and make loop-full no longer needs its idle start-up run.

The table gives model_error_pct from the transistor step responses and fitted parameters of that CI run, with
the model run again on them (no new transistor run). A start frequency error of zero, the settled count's own
reading, is given beside it.

====== ================ ============================ ====================== ===================
Corner CI run           From the first two cycles    Start frequency error  Zero start error
====== ================ ============================ ====================== ===================
tt     8.62 %           4.70 %                       -499 ppm               7.67 %
ss     20.98 %          4.14 %                       -738 ppm               12.67 %
ff     9.86 %           8.69 %                       -405 ppm               6.61 %
sc     25.51 %          4.89 %                       -148 ppm               7.08 %
fh     7.31 %           3.48 %                       -660 ppm               12.52 %
====== ================ ============================ ====================== ===================

Runs of the bench with the change (python3 benches/loop.py --corner tt, ss and sc, schematic with tankbuf and
div2 extracted) read 3.77 % at tt, 3.11 % at ss and 5.33 % at sc, with the model started 467, 815 and 159 ppm
slow.

The first two cycles run 150 to 740 ppm slow against a model started at the target, at every corner. The cause
of that start error was not looked into.
