Ten transistor cycles that started away from lock
=================================================

What failed
-----------

With a three-cycle pre-roll in place, the ten-cycle run still read 69 ppm at tt and 111 ppm at ss
over its ten measured cycles, and the ss run's worst phase error was 24 ps (loop bench, ten-cycle
run, tt and ss, schematic). The correction after the early reference edge had the wrong sign at tt,
and the one after the late edge had the wrong sign at ss.

Cause
-----

The CK frequency of each reference cycle shows what happened. At ss it went 404, 394, 374, 300, 242
and on down to -3 ppm, and at tt it went 43, -27, -73, -93 and then back up to -31 ppm. At tt the
tank settled within about three cycles. After that, and at ss from the start, the loop was pulling
in a preset error of about 95 ppm at tt and 400 ppm at ss. The preset comes from one whole-path
point whose CK frequency was read 15 to 30 ns after the tank's kick, while the tank was still
moving.

The corrections after the early and late reference edges were judged on vctrl 1 ns after the nudged
edge against the mean of the lock cycles. In every lock cycle at tt vctrl stood 22 mV high at
exactly that time and 4 mV low 2 ns later, so a 50 ps shift of the window against that pulse
outweighed the nudge's own charge.

Fix
---

The whole-path point now runs for 70 ns and reads the last 20 ns, and the pre-roll is four cycles.
Both corrections are now judged on the CK frequency from 0.5 to 9.5 ns after each nudged edge
against the same span after the edge before it, which shows the correction itself rather than a
sample of vctrl. The run goes on 10 ns after the late edge to read it.
