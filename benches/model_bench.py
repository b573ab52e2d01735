import json
import os
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]

import spicerun
from model import Model, extract
from trim import TrimError, run_trim

folder = Path(os.environ["SIGNOFF_DIR"])
corner = os.environ["SIGNOFF_CORNER"]

# block runs, then the model on them
params = extract(spicerun.run, folder)
(folder / "params.json").write_text(json.dumps(params))
model = Model(params)
point = model.point(12, 8, 16)
f0, q = model.natural(point)
c1, c2 = model.capacitance(model.path_for(12, ac=True))
path = model.path_for(12, ac=True)

fc_model = model.cutoff(point)
print("* model at code 12, mid-scale trim")
print(f"fc_model_mhz = {fc_model / 1e6:.6g}")
print(f"peaking_db = {model.peaking_db(point):.6g}")
print(f"f0_static_mhz = {f0 / 1e6:.6g}")
print(f"q_static = {q:.6g}")
print(f"c1_ff = {c1 * 1e15:.6g}")
print(f"c2_ff = {c2 * 1e15:.6g}")
print(f"beta_ua_v2 = {path['beta'] * 1e6:.6g}")
print(f"vt_mv = {path['vt'] * 1e3:.6g}")
print(f"vcm_mv = {point.u * 1e3:.6g}")
print(f"v1_mv = {point.v1 * 1e3:.6g}")
print(f"v2_mv = {point.v2 * 1e3:.6g}")
print(f"out_mv = {point.out * 1e3:.6g}")
print(f"servo_na = {point.servo_current * 1e9:.6g}")
print(f"servo_offset_mv = {point.servo_offset * 1e3:.6g}")
print(f"servo_fu_khz = {point.servo_gain / point.g_b / 6.283185307 / 1e3:.6g}")
for name, pole in model.poles(point).items():
    print(f"* {name} lag at 1 MHz as one pole")
    print(f"pole_mhz = {pole / 1e6:.6g}")
print(f"noise_uvrms = {model.noise_uvrms(point):.6g}")
print(f"thd_dbc = {float(model.thd_dbc(point, [0.1])[0]):.6g}")
print(f"cell_error_mid_ua = {model.triangle_error(16) * 1e6:.6g}")

# the production trim on the model, at the corner's own supply and temperature
try:
    trimmed = run_trim(model.measure)
    print("* production trim on the model")
    print(f"trim_vc_code = {trimmed.vc}")
    print(f"trim_fine_code = {trimmed.fine}")
    print(f"trim_fc_mhz = {trimmed.cutoff / 1e6:.6g}")
    print(f"trim_cell_error_ua = {model.triangle_error(trimmed.vc) * 1e6:.6g}")
except TrimError as error:
    print(f"* production trim on the model stopped: {error}")

# the transistors at the same corner
fc = spicerun.cutoff("transistor_fc12", 12, 8, 16)
print("* transistors at code 12, mid-scale trim")
print(f"fc_transistor_mhz = {fc / 1e6:.6g}")
print(f"fc_err_pct = {(fc_model / fc - 1) * 100:.6g}")

# cutoff against the code for the datasheet, model and transistors
curve = {"codes": list(range(64)), "fc_mhz": [model.cutoff(model.point(code, 8, 16)) / 1e6 for code in range(64)],
         "transistor": {"12": fc / 1e6}}
for code in (0, 63):
    curve["transistor"][str(code)] = spicerun.cutoff(f"transistor_fc{code}", code, 8, 16) / 1e6
(folder / "model.json").write_text(json.dumps({corner: curve}))
