from . import blocks
from .filter import TEST_I1, Model, dac_current

CELL_VC_CODES = (0, 8, 11, 14, 17, 31)
GUESS_V1 = 0.07


def cell_currents(dacs):
    # every io of the dac runs and the test current, with close pairs merged
    values = sorted(set(dacs["io"]) | {TEST_I1})
    merged = [values[0]]
    for value in values[1:]:
        if value / merged[-1] > 1.02:
            merged.append(value)
    return merged


def extract(run, folder, settings=((12, 8, 16),), noise=True):
    """Block runs at the corner, in the order that each needs the one before."""
    dacs = blocks.run_dacs(run)

    # a first open-loop pass at a guessed point gives vcm and vcp for the cell and replica runs
    first = blocks.run_paths(run, folder, 12, 8, 16, GUESS_V1, 0.0, "model_paths_guess")
    vcm = first["vcm"]
    cells = blocks.run_cells(run, folder, cell_currents(dacs), [dacs["vc"][code] for code in CELL_VC_CODES],
                             vcm + GUESS_V1, vcm)
    replica = blocks.run_replica(run, folder, first["vcp"], vcm)

    params = {"dacs": dacs, "cells": cells, "replica": replica, "paths": []}
    for index, setting in enumerate(settings):
        add_setting(run, folder, params, *setting, noise=noise, guess=first if setting == (12, 8, 16) else None,
                    tag=f"model_paths_{index}")
    return params


def add_setting(run, folder, params, tune, fine, vcode, noise=True, guess=None, tag="model_paths"):
    """Open-loop run at one more setting, held at the levels that the model solves on a first pass."""
    dacs = params["dacs"]
    if guess is None:
        guess = blocks.run_paths(run, folder, tune, fine, vcode, GUESS_V1, 0.0, f"{tag}_guess")
    iz = dac_current(dacs, "iz", tune, fine)
    guess["servo"] = blocks.run_servo(run, guess["vcm"] + GUESS_V1, guess["vcm"], iz, tag=f"{tag}_servo_guess")
    point = Model({**params, "paths": [guess]}).point(tune, fine, vcode)
    path = blocks.run_paths(run, folder, tune, fine, vcode, point.v1 - guess["vcm"], point.v2 - guess["vcm"], tag,
                            ac=True, noise=noise)
    path["servo"] = blocks.run_servo(run, point.v1, point.v2, iz, tag=f"{tag}_servo")
    params["paths"].append(path)
    return path
