#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from orx8 import blocks, common_mode as la_common_mode, dco, lane, spice, step  # noqa: E402


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlocksError(f"{name} is not set")
    return value


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    workdir = Path(setting("SIGNOFF_DIR")).resolve()
    wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    for path in (header, netlist):
        if not path.is_file():
            raise blocks.BlocksError(f"missing file {path}")
    figures = {}
    ring_step = step.maximum(lane.RING_STEP)
    front_step = step.maximum(lane.FRONT_STEP)

    # DCO AND PROPORTIONAL PATH
    # These run first, because a phase detector that moves the ring the wrong way makes every
    # later figure worthless to the model, and the proportional check stops the bench on it.
    step.stage("blocks", "DCO table run started")
    scale = blocks.period_scale(corner, wire_scale)
    points, points_cpu = blocks.measure_points(header, netlist, workdir / "points",
                                               blocks.training_codes(scale), scale,
                                               keep_state=blocks.restart_code(scale), step=ring_step)
    if max(row[2] for row in points if row[1] == 32) <= blocks.CLIMB_TOP_HZ:
        raise blocks.BlocksError("no climb code above "
                                 f"{blocks.CLIMB_TOP_HZ / 1e9:g} GHz was measured")
    base_coarse = blocks.coarse_for(points, blocks.TARGET_HZ)

    # The proportional deck, and the model bench's ring runs, restart the ring from the state
    # that the points run kept at the codes nearest the target.
    step.stage("blocks", f"DCO table done in {points_cpu:.0f} CPU s; proportional run started")
    state = blocks.load_state(workdir / "points" / blocks.STATE_KEPT)
    ring = blocks.measure_proportional(header, netlist, workdir / "proportional", vdd,
                                       base_coarse, 32, scale, state=state, step=ring_step)
    blocks.check_proportional(ring["prop"])
    step.stage("blocks", f"proportional run done in {ring['cpu_s']:.0f} CPU s; front end started")

    # FRONT END
    front = blocks.small_signal(header, netlist, workdir / "frontend")
    voltages = front["voltages"]
    curve = blocks.limiting(header, netlist, workdir / "frontend", voltages)
    settling = blocks.powerup(header, netlist, workdir / "frontend", voltages)
    mid_band = blocks.mid_band(front["frequency"], front["transfer"])
    figures.update({
        "zt_dbohm": 20 * np.log10(mid_band),
        "low_corner_mhz": front["low_corner_hz"] / 1e6,
        "noise_uarms": front["noise_in_arms"] * 1e6,
        "la_gain": curve["gain"],
        "la_swing_mv": curve["swing_v"] * 1e3,
        "la_residual_mv": front["la_out_v"] * 1e3,
        "powerup_us": settling["powerup_s"] * 1e6,
        "filter_settle_us": settling["filter_s"] * 1e6,
        "reference_settle_us": settling["reference_s"] * 1e6,
        "cancellation_settle_us": settling["cancellation_s"] * 1e6,
    })

    # SAMPLER COMMON MODE
    # The samplers are measured at the trip point that the LA's common-mode loop holds its
    # output at, the same value as the sampler benches use.
    try:
        common_mode = la_common_mode.sampler_common_mode(header, netlist,
                                                         workdir / "common_mode")
    except la_common_mode.CommonModeError as error:
        raise blocks.BlocksError(f"sampler common mode: {error}") from error
    figures["sampler_common_mode_v"] = common_mode

    # DECISION NOISE
    before = blocks.child_cpu()
    sampler_noise = blocks.sampler_noise(header, netlist, workdir / "sampler_noise", common_mode)
    noise = blocks.decision_noise(front["la_noise_out_vrms"], sampler_noise["vrms"], mid_band)
    noise["integration_s"] = sampler_noise["integration_s"]
    figures.update({
        "la_noise_uarms": noise["la_in_arms"] * 1e6,
        "integration_ps": sampler_noise["integration_s"] * 1e12,
        "sampler_noise_mvrms": sampler_noise["vrms"] * 1e3,
        "sampler_noise_uarms": noise["sampler_in_arms"] * 1e6,
        "decision_noise_uarms": noise["in_arms"] * 1e6,
        "sampler_noise_cpu_s": blocks.child_cpu() - before,
    })

    # LA RESIDUAL
    before = blocks.child_cpu()
    la_offset = blocks.la_offsets(header, netlist, workdir / "la_offset")
    figures.update({
        "la_offset_mean_mv": la_offset["mean_v"] * 1e3,
        "la_offset_sigma_mv": la_offset["sigma_v"] * 1e3,
        "la_offset_seeds": len(la_offset["seeds"]),
        "la_offset_cpu_s": blocks.child_cpu() - before,
    })

    # SAMPLER
    offsets = blocks.sampler_offsets(header, netlist, workdir / "sampler_offset", common_mode)
    sampler_power = blocks.sampler_power(header, netlist, workdir / "sampler_power", vdd,
                                         step=front_step, common_mode=common_mode)
    figures.update({
        "sampler_offset_sigma_mv": offsets["offset_sigma_v"] * 1e3,
        "sampler_offset_mean_mv": offsets["offset_mean_v"] * 1e3,
        "sampler_seeds": offsets["seeds"],
        "sampler_power_uw": sampler_power * 1e6,
    })

    # DCO AND PROPORTIONAL FIGURES
    figures.update({
        "dco_points": len(points),
        "dco_lowest_ghz": min(row[2] for row in points) / 1e9,
        "dco_highest_ghz": max(row[2] for row in points) / 1e9,
        "points_cpu_s": points_cpu,
        "prop_coarse": base_coarse,
        "prop_base_ghz": ring["base_hz"] / 1e9,
        "prop_base_drift_mhz": ring["base_drift_hz"] / 1e6,
        **{f"prop_{name[:-3]}_mhz": value / 1e6 for name, value in ring["prop"].items()},
        "prop_delay_cycles": ring["delay_cycles"],
        "prop_cpu_s": ring["cpu_s"],
        "dco_power_mw": ring["power_w"] * 1e3,
    })

    # PARAMETER SET
    power = {**front["power_w"], "dco": ring["power_w"]}
    power["samplers"] = len(lane.STREAMS) * sampler_power
    params = {
        "corner": corner,
        "source": f"benches/blocks.py, corner {corner}, wire_scale {wire_scale:g}",
        "vdd": vdd,
        "frontend": {
            "ac": {"freq_hz": front["frequency"].tolist(),
                   "re_ohm": front["transfer"].real.tolist(),
                   "im_ohm": front["transfer"].imag.tolist()},
            "limit": {"v_linear": curve["v_linear"].tolist(), "v_out": curve["v_out"].tolist()},
            "noise_in_arms": front["noise_in_arms"],
            "low_corner_hz": front["low_corner_hz"],
            "powerup_s": settling["powerup_s"],
            "power_w": sum(front["power_w"][block] for block in blocks.FRONT_BLOCKS),
        },
        # one sampler; the lane has four
        "sampler": {"offset_sigma_v": offsets["offset_sigma_v"],
                    "offset_mean_v": offsets["offset_mean_v"],
                    "seeds": offsets["seeds"], "power_w": sampler_power},
        "la_residual_v": front["la_out_v"],
        "la_offset": {"mean_v": la_offset["mean_v"], "sigma_v": la_offset["sigma_v"],
                      "seeds": la_offset["seeds"]},
        "decision_noise": noise,
        "dco": {"points": points, "prop": ring["prop"],
                "prop_delay_cycles": round(ring["delay_cycles"], 3),
                "power_w": ring["power_w"]},
        "power_w": {name: power[name] for name in (*blocks.FRONT_BLOCKS, "samplers", "dco")},
    }
    blocks.write_params(workdir / "params.json", params)

    figures["frontend_power_mw"] = params["frontend"]["power_w"] * 1e3
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    step.report(max(ring_step, front_step))
    step.stage("blocks", "block measurements done")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlocksError, spice.SimulationError, dco.DcoError, lane.LaneError, ValueError,
            OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
