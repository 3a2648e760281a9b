# Dead-zone wander

Inside the fine path's dead zone the fine pump gives no charge, so the loop is open there and the lock point wanders with the oscillator's noise. The linearised loop of the jitter estimate (see `jitter-budget.md`) can't show this. `model/wander.py` measures it from sampled runs of the fine loop in lock, driven by the estimate's own noise, once with the dead zone and once without. Every figure in this note comes from the Python model with the noise stated beside it, and is an estimate. None comes from a transient of the schematic or the extracted layout.

## Method

`FineLock` steps the fine-mode loop once a reference cycle at one lock point (parameter set, band, pump code, N and vctrl). It reads the same parameters as `SampledLoop` (the fine up and down currents at the code, the dead zone, the bleed, R1, C1, C2 and the band's tuning curve). The curve is linearised at the lock vctrl, which is solved on the curve from the vctrl you give, and a vctrl more than 10 mV away from it is rejected. Each cycle's fine charge is taken as an impulse at the reference edge, as in `model/linear.py`, and the filter and the edge advance move by their exact transition over the period. The charge follows `SampledLoop`, so an error within half the dead zone of zero gives none. A run stops with an error if the phase error would take the range detector out of fine mode.

The noise is given as two one-sided phase PSDs in rad²/Hz at the carrier, on the offset grid of `model/phase_noise.py`:

- the free-running oscillator noise, which is the sum of the sources that the loop high-passes (ring, R1 and bias)
- the reference-side noise, which is the sum of the sources that it low-passes (fine pump).

Each is realised once as a sequence at the reference rate by shaping white noise from `numpy.random.default_rng(seed)` in the frequency domain. Unit white noise has a one-sided PSD of 2/f_ref, so every bin is scaled by sqrt(S f_ref / 2). Between grid points the PSD is interpolated in log-log. Below the grid, which starts at the band's 10 kHz, it is held at its first value, and above the grid it is continued with the slope of its last decade. A flicker slope continued below 10 kHz let the free-running phase of the model bench's estimate wander by tens of nanoseconds over a run (23 ns at tt on commit 71353a3), so the loop started far outside fine mode, while noise under the band does not reach the integrated jitter. Both sequences start from zero, as the loop starts in lock. The oscillator sequence advances the feedback edges and the reference sequence delays the reference edges.

Both runs use the same sequences. The output phase at each reference edge, after the settling cycles, is estimated by Welch's method (Hann window, half overlap) and integrated from 10 kHz to 50 MHz at the carrier. The wander term is sqrt(max(0, j_dz² − j_0²)), where j_dz is the jitter with the dead zone and j_0 without it. Each result also carries `linear_s`, the same PSDs integrated through the linearised loop, which the run without dead zone must match.

| Setting | Default |
|---|---|
| Seed | 8 |
| Cycles analysed | 262144 (2.6 ms at 100 MHz, 26 periods of 10 kHz) |
| Settling cycles, discarded | 16384 |
| Welch segment | 65536 cycles (bins of 1.53 kHz) |

A run is refused with fewer than 5 periods of 10 kHz, with Welch bins wider than 5 kHz, or with a reference below 100 MHz, whose samples can't reach 50 MHz.

## Calling it

`wander.run(params, band, code, divide, vctrl, frequency, free_psd, reference_psd)` returns a `Wander`. Inside `sukvane/jitter.py` the free-running PSD is `free_ring + r1_phase + bias_phase` and the reference-side PSD is `pump_phase + divider_phase` (the fine pump, the divider and the ninth converter), all on `frequency`, and the model bench prints the term as `jitter_wander_ps` and adds it in quadrature to `jitter_ps`. If you hold only the shaped PSDs, `wander.split(shaped, loop, frequency)` divides them by the loop's shapes and returns the two sums, taking `pump` as the only reference-side source.

| Field | Meaning |
|---|---|
| `jitter_dead_zone_s` | integrated jitter with the set's dead zone (or `dead_zone_s` if given) |
| `jitter_zero_s` | integrated jitter with no dead zone |
| `wander_s` | the wander term |
| `linear_s` | the linearised loop's jitter for the same PSDs |
| `lock_vctrl_v` | vctrl where the band meets N f_ref |
| `dead_zone_run`, `zero_run` | each run's Welch PSD, edge advances and phase errors |

`python3 -m model.wander <parameter set>` runs the model's band search for N = 8 (or takes `--band` and `--code`), drives the loop with a ring of `--ring-dbc` at 1 MHz and a 1/f² slope and no reference-side noise, and prints the figures for the set's dead zone and for any trial dead zones given with `--dead-zone-ps`. `tests/test_wander.py` checks the synthesis against a flat and a 1/f² PSD, a noiseless run against the lock point, the runs without dead zone against the linear estimate for white reference noise and for 1/f² oscillator noise (within 5%), `FineLock` against `SampledLoop`, and garbled inputs.

## Results at tt

The runs below used the recorded tt set `tests/cases/model_params_tt.json` at N = 8, where the model's band search picks band 12 at code 10 and the curve gives a lock vctrl of 0.9089 V. The free-running noise was a ring of -95 dBc/Hz at 1 MHz with a 1/f² slope, close to the ring's own estimate at tt, and the reference side was silent. They come from the model at commit b39c48e, with

    python3 -m model.wander tests/cases/model_params_tt.json --divide 8 --dead-zone-ps 5 10 20 40

and the same with `--band 12 --code 2 --seed 9`. Every figure is an estimate.

| Dead zone (ps) | Jitter with it (ps) | Jitter without (ps) | Wander (ps) | Wander, seed 9 (ps) |
|---|---|---|---|---|
| 0 (the set's own) | 5.039 | 5.039 | 0 | 0 |
| 5 | 6.028 | 5.039 | 3.310 | 3.331 |
| 10 | 7.199 | 5.039 | 5.142 | 5.151 |
| 20 | 9.790 | 5.039 | 8.394 | 8.398 |
| 40 | 15.268 | 5.039 | 14.412 | 14.327 |

The linearised loop gives 5.021 ps for the same ring noise, so the run without dead zone is 0.4% above it (0.5% with seed 9).

The pfd bench reads a dead zone of 0 ps at every corner, so the wander term is zero at the measured lock point, and the 3 ps that the budget sets aside for it is not used. The trial rows show what a dead zone would cost. The loop acts only on the part of the error beyond the zone's edge. In the 5 ps run the error lay outside the zone in 70% of the cycles (36% at 20 ps), and only 5.7% of the exits (2.6% at 20 ps) were on the other side from the one before. The output phase therefore rides on an offset of about half the dead zone that changes sign only with the slow part of the noise, and the wander stays near half the dead zone (3.3 ps at 5 ps, 14.4 ps at 40 ps). These shares come from the same runs with seed 8, read from the returned phase errors. Note that the jitter estimate's free-running noise at tt is set by the bias chain, not the ring, so with a dead zone the wander would be larger than these rows. That case was not run.

Each call of `run`, with both sampled runs, the synthesis and the Welch estimates, took 1.2 to 1.8 processor-seconds. The whole command, with the band search and five dead zones, took 11.0 s of user processor time.
