# stab's operating points stopped in the transient fallback after the power-up hold

Newton's method does not converge for most of stab's operating points in two-stage mode, so ngspice falls back to a transient from zero (optran, 300 us at 200 ns steps). Since bgood holds the pass gates through power-up, that transient is a whole power-up, and it stopped on a timestep too small at one point or another: at 1 mA at slow_cold and 20 pF, at 20 mA at fast_hot and 20 pF, at 1.1 I_up at tt and 100 pF, and in the trip sweep's first operating point at 2 mA at tt and 100 pF (`signoff sim signoff/ldo.toml stab` at the three corners and scratch copies of the deck with 4 points). Steps of 100, 150 and 300 ns, a ramped supply in the fallback, more Newton iterations and squaring bgood up with two inverters each moved the stop to another point without removing it.

## Fix

- Every point holds its mode with a force input. Where the row's point is a free one (0, 0.1, 1 and 20 mA, 0.9 I_dn in FVF mode, 1.1 I_up in two-stage mode), it holds the mode that the trips put at that load, so the operating point is the one the free regulator has there. The comparator is outside the small-signal loop, so the loop gain is the same. Held operating points converge by gmin stepping, or their fallback starts from a defined comparator state.
- Each trip sweep starts with its mode held, releases the force input at its first load and only then moves the load, all in one DC sweep, so the held state is carried along.

## Cost

At slow_cold most operating points still need gmin stepping or the transient, and stab at 20 pF did not finish in 30 minutes (16 of 19 points, alone on the machine). In a CI run the light two-stage points took up to 11 minutes each there (1 mA: 6 minutes for its operating points and 5.5 for its two loop-gain runs), mostly in gmin and source stepping that failed before the fallback. The bench now corrects the load once a point instead of twice and has a 110-minute limit. stab at slow_cold is the long pole of CI, and CI no longer stays within 30 minutes.

## Tried and not kept

- Skipping source stepping, or gmin and source stepping both, in scratch runs of four points at slow_cold and 20 pF: slower, because each operating point then ran the 300 us transient.
- A bias-good detector whose idle state is the released one (nbad pulled up weakly, pulled down by half an nbias unit, 0.2 pF to VIN), so that gmin stepping would not flip the holds. The first point at slow_cold converged in 38 s instead of about 2 minutes, but at tt a 1 us VIN ramp with 20 mA of load left VOUT at 3 mV with x at 1.135 V and the mode in FVF (scratch power-up deck, extracted ldo_fvf), so the detector went back to the pbias one.

## In the CI run at 8caf739

With the comparator's reference at 1.92 units, the held first operating point of stab's rising trip sweep at tt fell back to the transient and stopped there, at 20 and at 100 pF, and psr's operating point at 10 mA stopped the same way at fast_hot. slow_cold and fast_hot stab completed (the slowest, slow_cold at 20 pF, in about 40 minutes), and the CI run took 40 min 52 s.

- psr now holds two-stage mode with FORCE_2ST, as stab does, because 10 mA is far above the rising trip. `signoff sim` of psr reads 20.91, 20.84 and 20.84 dB at tt, slow_cold and fast_hot.
- stab seeds Newton with the bias bank's settled levels (.nodeset on nbias, pbias, vcasn, bgood, bgsense, vctrl, o1 and VOUT), which no force input changes. Its runs after that change are named in the README.

## Seeds from the neighbouring point

Newton failed even from the exact solution of the point just solved, because every analysis starts from zero and the eight seeded nets. In a scratch deck at slow_cold, a .nodeset on all 50 named nets of the regulator and the load, taken from an operating point at 20 uA in two-stage mode, made Newton converge in 13 iterations (0.1 s), where gmin stepping had taken 10 s; the same table at tt and fast_hot converged directly at that point but not at 0 or 5 mA.

- stab now copies the levels of each solved job (a trip sweep's last point, or an operating point) into the parameters behind a .nodeset on those 50 nets (alterparam, then reset), and runs its points by mode and load, so each starts from a neighbour. Each point runs twice, the first pass reading the load mirror's ratio there.
- `signoff sim` of a scratch copy at the three corners (100 pF) printed the same margins as before within 0.01 deg, in 170, 143 and 132 s. The committed deck at slow_cold and 20 pF ran in 2 min 57 s, where it had taken about 40 minutes, and in the CI run at f777637 the six stab runs took 2.6 to 4.3 minutes each, with the machine shared. Only the first operating point of a run, and one or two at a change of mode, still need gmin stepping, source stepping or the transient.
- The 110-minute limit is gone.

## The falling sweep's start at slow_cold

In the CI run at fe1db08, stab at slow_cold and 20 pF lost every row: the falling trip sweep started at 2 mA with two-stage mode held, its first operating point failed Newton, gmin and source stepping from the rising sweep's last levels, and the transient fallback stopped on a timestep too small. Seeds taken from a whole sweep's last point did not make that point converge directly, and a rising sweep reached its trip only through the fallback. The deterministic stop moved with every change of the deck.

- Both sweeps now run between zero and 0.6 mA, which is still well past every trip (0.21 to 0.23 mA rising), in 1200 points each instead of 4000, and the falling sweep starts from 0.6 mA.
- The first seeds are the zero-load FVF levels of all three corners, weighted by a parabola in vdd, because from the tt levels alone the first operating point at slow_cold needed gmin and source stepping. A scratch deck then solved it in 14 to 17 Newton iterations.
- `signoff sim` of stab at every corner and load at 73adc09, on signoff/ldo.toml and on signoff/ldo_top.toml, completed every point, and the CI run at 15e98a1 did too. The rising sweep's trip and the falling sweep's first point at slow_cold still go through gmin stepping or the transient.

## With pbias's capacitor to ground

The whole CI run at 104f14f lost every stab row on signoff/ldo_top.toml at tt, at 20 and 100 pF. The first operating point after zero load (0.1 mA, FVF mode held) failed Newton, gmin and source stepping, the transient fallback stopped on a timestep too small, and every later point read NaN. In copies of the 100 pF deck, the capacitor from pbias to ground (see the note on supply rejection when hot) removed, taken to VOUT or IBIAS, or given 200 kohm in series, every point solved; the fallback at 250 ns steps or over 500 us stopped once, and at 100 ns it solved every point. The capacitor stays on ground, where the rejection needs it, and the three regulator configurations now run the fallback at 100 ns steps. `signoff sim` of stab on signoff/ldo_top.toml at every corner and load then completed every point, and stab seeds poff, I_off's diode, from pbias's levels. The CI run at 81d6a6e then completed every stab point on both configurations, with no stop in the fallback.

