"""The mapped design's SPEF and OpenSTA stages, one corner a mapped netlist under build/synth."""

import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from oltherm import spef as spf
from oltherm import sta
from oltherm.files import StageFailed, read_record, write_json
from oltherm.kit import kit_from_env
from oltherm.netlist import NetlistError, read_netlist

CLOCK_SLEW_NS = 0.1


def mapped_corners(build):
    """Corner names of the mapped netlists; none is an error."""
    folder = build / "synth"
    names = sorted(path.stem for path in folder.glob("*.v")) if folder.is_dir() else []
    if not names:
        raise StageFailed(f"{folder} holds no mapped netlist; run oltherm map first")
    return names


def read_variant(build, corner):
    """The design variant that oltherm map chose for a corner, from build/synth/CORNER.json."""
    path = build / "synth" / f"{corner}.json"
    if not path.is_file():
        raise StageFailed(f"{path} is missing; run oltherm map first")
    try:
        variant = json.loads(path.read_text())["variant"]
        fields = {"name", "nets", "gated", "latch_port", "latch_level"}
        if not isinstance(variant, dict) or not fields <= set(variant):
            raise KeyError(f"variant lacks {sorted(fields - set(variant or {}))}")
    except (ValueError, KeyError, TypeError) as error:
        raise StageFailed(f"{path}: no usable variant ({error})") from None
    return variant


def variant_wires(variant, wires_path=spf.WIRES):
    """The wires of the nets that a variant has; a variant net with no wire is an error."""
    wires = [w for w in spf.read_wires(wires_path) if w.net in variant["nets"]]
    missing = set(variant["nets"]) - {w.net for w in wires}
    if missing:
        raise StageFailed(f"{wires_path} has no wire for {sorted(missing)}")
    return wires


def spef_stage(build):
    """One SPEF a mapped corner, from the variant's wires and the kit's technology LEF."""
    kit = kit_from_env()
    written = []
    for corner in mapped_corners(build):
        folder = build / "synth"
        try:
            netlist = read_netlist(folder / f"{corner}.v")
            wires = variant_wires(read_variant(build, corner))
            rc = {w.layer: spf.layer_rc(kit.tech_lef, w.layer) for w in wires}
            path = folder / f"{corner}.spef"
            spf.write_spef(path, netlist, wires, rc, corner)
        except (NetlistError, spf.SpefError) as error:
            raise StageFailed(f"{corner}: {error}") from None
        written.append(path)
    return written


def sta_corner(build, corner):
    """OpenSTA from the SPEF, which writes the SDF, then a fresh OpenSTA from the SDF."""
    folder = build / "synth"
    variant = read_variant(build, corner)
    lib = build / "lib" / f"oltherm_{corner}.lib"
    if not lib.is_file():
        raise StageFailed(f"{lib} is missing; run oltherm liberty first")
    netlist, spef, sdf = folder / f"{corner}.v", folder / f"{corner}.spef", folder / f"{corner}.sdf"
    if not spef.is_file():
        raise StageFailed(f"{spef} is missing; run oltherm spef first")
    if sdf.exists():
        sdf.unlink()
    runs = {}
    try:
        script = sta.script_text(lib.resolve(), netlist.resolve(), "oltherm_paths", variant, CLOCK_SLEW_NS,
                                 spef=spef.resolve(), sdf_out=sdf.resolve())
        runs["spef"] = sta.run_sta(script, folder, f"{corner}.sta_spef")
        if not sdf.is_file():
            raise sta.StaError(f"OpenSTA wrote no {sdf}")
        script = sta.script_text(lib.resolve(), netlist.resolve(), "oltherm_paths", variant, CLOCK_SLEW_NS, sdf_in=sdf.resolve())
        runs["sdf"] = sta.run_sta(script, folder, f"{corner}.sta_sdf")
        paths = sta.design_paths(variant["nets"], variant["gated"])
        ends = {}
        for source, lines in runs.items():
            for (name, edge), report in sta.parse_paths(lines, paths).items():
                ends[f"{name} {edge} {source}"] = report["arrival_ns"]
    except sta.StaError as error:
        raise StageFailed(f"{corner}: {error}") from None
    write_json(sta_record_path(build, corner), {"generated": "by oltherm sta", "library": str(lib),
                                                "library_sha256": file_digest(lib)})
    return ends


def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def sta_record_path(build, corner):
    return build / "synth" / f"{corner}.sta.json"


def check_sta_library(build, corner, error):
    """Refuse OpenSTA logs of a corner that were made from another version of its written library."""
    lib = build / "lib" / f"oltherm_{corner}.lib"
    path = sta_record_path(build, corner)
    record = read_record(path, "oltherm sta", ("library_sha256",), error)
    if not lib.is_file() or record["library_sha256"] != file_digest(lib):
        raise error(f"{path}: the OpenSTA logs of {corner} were made from another {lib}; run oltherm sta again")


def sta_stage(build, jobs):
    """Both OpenSTA runs of every mapped corner; any warning, error or missing report fails."""
    corners = mapped_corners(build)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(sta_corner, build, corner) for corner in corners}
        failures, results = [], {}
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except StageFailed as error:
                failures.append(str(error))
    if failures:
        raise StageFailed("; ".join(failures))
    for corner, ends in results.items():
        print(f"sta: {corner} " + ", ".join(f"{key} {value:.4f} ns" for key, value in ends.items()), file=sys.stderr)
    return results
