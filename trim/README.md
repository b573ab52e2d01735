# Production trim

The trim sets the two calibration codes of tomsqrtlowpass at 27 C. The 5-bit Vc string DAC code (vc, 0 to 31) nulls the error of the geometric-mean cell, and the 4-bit fine trim (fine, 0 to 15, Iu = Iu,nom (0.70 + 0.04 fine)) then brings the cutoff to 1.0 MHz. Every reading comes from a measurement function supplied by the caller. In the design flow each reading is a circuit simulation, so both codes are found by bisection and a full trim takes at most 13 readings.

## Operation

vc is trimmed first, with fine held at mid scale (8). The cell error is read at both end codes and then bisected for its sign change. Of the two codes either side of the sign change, the one with the smaller |e| is kept. With that vc held, fine is bisected in the same way for the cutoff closest to 1.0 MHz. When both neighbours are equally close, the lower code is kept, whichever of the two was read first.

When a quantity does not cross its target anywhere in the code range but does move in the expected direction, the end code closer to the target is returned and the search is reported as saturated. A saturated trim is a valid result.

```python
from trim import TrimError, run_trim, format_measurements

result = run_trim(measure)
print(format_measurements(result.measurements))
```

## Measurement function

`measure(kind, vc, fine)` must return one reading at 27 C.

| kind | reading | unit | plausible range |
| --- | --- | --- | --- |
| `cell_error` | e = I(tio) - sqrt(I1 I2) of the cell in test mode, positive when the cell reads high | A | \|e\| < 3 uA |
| `cutoff` | -3 dB cutoff of the filter at tuning code 12, against its gain at 10 kHz | Hz | 0.2 MHz to 5 MHz |

## Interface

`run_trim(measure, *, cell_error_slope=CELL_ERROR_SLOPE)` returns a `TrimResult` or raises `TrimError`. `cell_error_slope` is the expected sign of d(cell error)/d(vc), either -1 or +1. The cutoff must rise with fine.

| result field | meaning |
| --- | --- |
| `vc` | trimmed Vc DAC code |
| `fine` | trimmed fine code |
| `cell_error` | cell error at `vc`, read with fine at 8 (A) |
| `cutoff` | cutoff at `vc` and `fine` (Hz) |
| `vc_saturated` | the cell error has no sign change over the vc range |
| `fine_saturated` | the cutoff does not cross 1.0 MHz over the fine range |
| `saturated` | either of the two above |
| `measurements` | every reading in order, as `Measurement(kind, vc, fine, value)` |

`trim_vc(measure, *, cell_error_slope=CELL_ERROR_SLOPE)` runs the first step alone and returns (vc, cell error, saturated, measurements). The cell bench uses it to search Vc at a corner.

`format_measurements(measurements)` renders a reading log as a text table.

| constant | value |
| --- | --- |
| `CELL_ERROR_SLOPE` | -1 (error falls as vc rises) |
| `CUTOFF_TARGET` | 1.0e6 Hz |
| `CELL_ERROR_LIMIT` | 3.0e-6 A |
| `CUTOFF_MIN`, `CUTOFF_MAX` | 0.2e6 Hz, 5.0e6 Hz |
| `FINE_MID` | 8 |

The default slope follows the cell: the Vc device sits under the Ix diode, so a higher Vc lowers its drop and the cell reads lower. At tt_027C_1v80 the test point (I1 = 1 uA, I2 = 10 uA) reads +1.08 uA at vc 0 and -0.37 uA at vc 31 (trim bench, schematic).

## Errors

The trim stops at the first bad reading and raises `TrimError`, so no code is returned. The exception carries the reading log in `measurements`, with the rejected raw value as its last entry.

| condition | message contains |
| --- | --- |
| reading is not a real number (None, a string, a bool) | `not a number` |
| reading is NaN or infinite | `not finite` |
| reading outside its plausible range | `outside` |
| end codes or a bisection point contradict the expected slope sign | `slope` |
| `measure` raised an exception (chained as the cause) | `failed` |

A flat response between the end codes counts as a wrong slope. When `measure` itself raises, the failed reading is not in the log.
