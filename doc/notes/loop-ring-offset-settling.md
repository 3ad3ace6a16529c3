# Ring offset at the preset, and two failures on the way

The loop bench places its preset from the first-edge decks, which read the
ring over the 2.6 ns before the first feedback edge. The settled lock runs of
the CI run of db58144 ended with a mean vctrl 0.21 mV below, 0.13 mV above and
0.25 mV below the preset at tt, ss and ff, so the ring that the loop settles
on runs 150 to 200 ppm from the first-edge reading. The models now take the
ring's offset from the open-loop deck of the loop bench (loop-model-agreement.md).

## 1. Band plates at their running level (no effect, reverted)

The first guess was that the off band plates start at their stopped level and
settle during the run, as they do in the vco bench from a uic start. The lock
and first-edge decks were given the plates' running level (blocks::plate_level)
as initial conditions. The first-edge readings at tt and ff moved by 2 and
1 ppm (175 against 173, 266 against 265 ppm), so the plates were not the cause:
the operating point already holds them near that level through their bias
devices. The change was taken out before any CI run. What settles after the
first 2.6 ns was not found; the open-loop deck reads past it.

## 2. A negative charge stopped the figures (mended)

The first run of the new figures after the lock run stopped at tt and ff with
"argument --offset-charge: expected one argument": Python's argparse reads a
negative value in exponent notation (-1.586e-17) as an option. Every signed
value now goes to the Python commands as --name=value.

## 3. A loop variable overwrote the offset (mended)

The charge curve's argument was built with `lmap offset ...` at the top level
of the loop bench, which overwrote the ring offset, so the CI run of b43c1d2
printed offset_ppm as 4e7. No row and no model read that figure (the models
take offset_settled_ppm). The loop variable is renamed (ci-time.md, section 4).
