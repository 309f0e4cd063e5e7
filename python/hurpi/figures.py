import argparse
import pathlib
import re
import sys

import numpy as np

from . import budget, compression, rf, settling, touchstone, wrdata

F0 = 2.45e9
BAND = (2.40e9, 2.48e9)
ANT, TX, RX = 1, 2, 3


class FigureError(ValueError):
    pass


def format_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return "".join(f"{name} = {value:.4f}\n" for name, value in figures.items())


def read_sparameters(path):
    if re.search(r"\.s\d+p$", str(path).lower()):
        return touchstone.read_touchstone(path)
    freq, matrix = wrdata.read_sparameters(path)
    return freq, matrix, 50.0


def sp(path, mode):
    """Figures of the switch's 3-port S parameters (port 1 ANT, port 2 TX, port 3 RX, 50 ohm).

    A .s3p file is read as Touchstone. Any other file must be ngspice wrdata
    of all nine S_i_j vectors with wr_singlescale and wr_vecnames set, from
    port sources of z0 50. Insertion loss is -20 lg |S12| in transmit mode and -20 lg |S31| in
    receive mode, interpolated in dB at 2.45 GHz. Isolation (transmit
    mode only) and return loss are worst over 2.40 to 2.48 GHz, with the band
    edges interpolated.
    """
    freq, matrix, z0 = read_sparameters(path)
    if matrix.shape[1] != 3:
        raise FigureError(f"{path}: {matrix.shape[1]} ports, the switch has 3")
    if abs(z0 - 50.0) > 1e-9:
        raise FigureError(f"{path}: reference impedance {z0:g} ohm, the specification's figures are at 50 ohm")

    # transmit loss runs TX to ANT, receive loss ANT to RX
    port = TX if mode == "tx" else RX
    loss = rf.insertion_loss_db(matrix, ANT, TX) if mode == "tx" else rf.insertion_loss_db(matrix, RX, ANT)
    figures = {"il_db": rf.at_frequency(freq, loss, F0)}
    if mode == "tx":
        iso, at = rf.worst_min(*rf.band(freq, rf.isolation_db(matrix, TX, RX), *BAND))
        figures["iso_db"] = iso
        figures["iso_worst_ghz"] = at / 1e9
    points, port_rl = rf.band(freq, rf.return_loss_db(matrix, port), *BAND)
    _, ant_rl = rf.band(freq, rf.return_loss_db(matrix, ANT), *BAND)
    rl, at = rf.worst_max(np.concatenate((points, points)), np.concatenate((port_rl, ant_rl)))
    figures["rl_db"] = rl
    figures["rl_worst_ghz"] = at / 1e9
    return figures


def p1db(path, step, start=0.0, freq=F0, source_ohms=50.0, load_ohms=50.0, window=0.5, bound=False):
    """Input 1 dB compression point from a swept-power transient.

    The deck writes one wrdata file with two vectors, in this order: the
    ANT node (loaded by its 50 ohm port) and the open-circuit voltage of the
    50 ohm TX source, for example `wrdata p1db.txt v(ant) v(tx_emf)`. The
    source holds each power step for step seconds from start, and steps run
    to the end of the record. Each step is measured over its last window
    fraction, cut to whole periods. Input power is the available power of
    the source (half the open-circuit amplitude into source_ohms), output
    power is the ANT amplitude into load_ohms. A sweep that never compresses
    by 1 dB fails, unless bound is set: then pin_1db_dbm is the top of the
    sweep, a lower bound, and p1db_compressed is 0.
    """
    pin, pout = power_steps(path, step, start, freq, source_ohms, load_ohms, window)
    gain = np.subtract(pout, pin)
    figures = {
        "small_signal_loss_db": -float(np.mean(gain[:3])),
        "pin_max_dbm": pin[-1],
        "gain_drop_at_max_db": float(np.mean(gain[:3]) - gain[-1]),
    }
    try:
        figures["pin_1db_dbm"] = compression.input_p1db(pin, pout)
        figures["p1db_compressed"] = 1
    except compression.NotCompressed:
        if not bound:
            raise
        # the 1 dB point lies above the sweep, so its top is printed as a lower bound and flagged
        figures["pin_1db_dbm"] = pin[-1]
        figures["p1db_compressed"] = 0
    return figures


def power_steps(path, step, start=0.0, freq=F0, source_ohms=50.0, load_ohms=50.0, window=0.5):
    """Input and output power of each step of a swept-power record, as p1db reads them, in dBm."""
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 2:
        raise FigureError(f"{path}: {len(vectors)} vectors, p1db needs v(ant) and the source's open-circuit voltage")
    output, source = vectors
    if step <= 0 or not 0 < window <= 1:
        raise FigureError("step must be positive and window in (0, 1]")
    steps = int(np.floor((time[-1] - start) / step * (1 + 1e-9)))
    if steps < 4:
        raise FigureError(f"{path}: record holds {steps} steps of {step:.4g} s from {start:.4g} s, at least 4 are needed")

    pin, pout = [], []
    for index in range(steps):
        stop = start + (index + 1) * step
        first = stop - window * step
        incident = compression.fundamental_amplitude(time, source, freq, first, stop) / 2.0
        pin.append(float(compression.dbm(incident, source_ohms)))
        pout.append(float(compression.dbm(compression.fundamental_amplitude(time, output, freq, first, stop), load_ohms)))
    return pin, pout


def settle(paths, edges, tol_db=0.5, freq=F0, hold=100e-9, references=None):
    """Settling after TX_EN edges, worst over the edges, in microseconds.

    The deck writes wrdata of the selected path's output node with a tone at
    freq. With one file, it holds either one vector, used after every edge,
    or one vector per edge, vector k after edge k (for example
    `wrdata settle.txt v(rx) v(tx)`), and each edge is followed until the
    next edge or the end of the record. With several files, file k holds one
    record of one vector and edge k, followed to the end of that record.

    Without references, the settled loss is the mean envelope loss over the
    last hold seconds of each stretch, which must drift by no more than
    tol_db / 10 between its halves. With references, reference k is a record
    of the same output held in edge k's target mode from its operating point,
    and its last hold seconds give the settled loss of edge k, with the same
    drift check. Either way the output must have stayed within tol_db of the
    settled loss for at least hold before the stretch ends.
    """
    if isinstance(paths, (str, pathlib.Path)):
        paths = [paths]
    if len(paths) > 1 and len(paths) != len(edges):
        raise FigureError(f"{len(paths)} files for {len(edges)} edges, give one edge a file")
    if references is not None and len(references) != len(edges):
        raise FigureError(f"{len(references)} references for {len(edges)} edges, give one edge a reference")

    stretches = []
    if len(paths) == 1:
        time, vectors, _ = wrdata.read_wrdata(paths[0])
        if len(vectors) not in (1, len(edges)):
            raise FigureError(f"{paths[0]}: {len(vectors)} vectors for {len(edges)} edges, give one or one per edge")
        if list(edges) != sorted(edges) or edges[0] <= time[0] or edges[-1] >= time[-1]:
            raise FigureError(f"edges {edges} must increase and lie inside the record "
                              f"{time[0]:.4g} to {time[-1]:.4g} s")
        for index, edge in enumerate(edges):
            end = edges[index + 1] if index + 1 < len(edges) else time[-1]
            stretches.append((time, vectors[index if len(vectors) > 1 else 0], edge, end))
    else:
        for path, edge in zip(paths, edges):
            time, vectors, _ = wrdata.read_wrdata(path)
            if len(vectors) != 1:
                raise FigureError(f"{path}: {len(vectors)} vectors, give one a file")
            if not time[0] < edge < time[-1]:
                raise FigureError(f"edge {edge:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
            stretches.append((time, vectors[0], edge, time[-1]))

    figures = {}
    for index, (time, voltage, edge, end) in enumerate(stretches):
        number = index + 1
        reference = None
        if references is not None:
            reference = reference_loss(references[index], tol_db, freq, hold)
            figures[f"settle_reference{number}_db"] = reference
        seconds, tail = settle_stretch(time, voltage, edge, end, tol_db, freq, hold, reference)
        figures[f"settle_edge{number}_us"] = seconds * 1e6
        if reference is not None:
            figures[f"settle_edge{number}_tail_db"] = tail
    figures["settle_us"] = max(value for name, value in figures.items() if name.endswith("_us"))
    return figures


def reference_loss(path, tol_db, freq, hold):
    """Settled envelope loss of a record held in one mode, the mean over its last hold seconds."""
    time, vectors, _ = wrdata.read_wrdata(path)
    if len(vectors) != 1:
        raise FigureError(f"{path}: {len(vectors)} vectors, a reference holds one")
    if time[-1] - time[0] < 2 * hold:
        raise FigureError(f"{path}: reference of {(time[-1] - time[0]) * 1e9:.1f} ns, "
                          f"at least {2 * hold * 1e9:.1f} ns are needed")
    centres, amplitude = settling.envelope(time, vectors[0], freq, time[-1] - 2 * hold, time[-1])
    try:
        return settling.settled_level(centres, settling.loss_db(amplitude), hold, tol_db / 10)
    except settling.NotSettled as error:
        raise settling.NotSettled(f"{path}: reference not settled: {error}") from None


def settle_stretch(time, voltage, edge, end, tol_db, freq, hold, reference=None):
    """Seconds from edge until the envelope loss stays within tol_db of its settled level.

    Returns the seconds and the mean loss over the last hold of the stretch
    less the settled level.
    """
    if end - edge < 2 * hold:
        raise FigureError(f"edge at {edge:.4g} s is followed by {(end - edge) * 1e9:.1f} ns, "
                          f"at least {2 * hold * 1e9:.1f} ns are needed")
    centres, amplitude = settling.envelope(time, voltage, freq, edge, end)
    loss = settling.loss_db(amplitude)
    try:
        settled = settling.settled_level(centres, loss, hold, tol_db / 10) if reference is None else reference
        seconds = settling.settling_time(centres, loss, settled, tol_db, edge, min_hold=hold)
    except settling.NotSettled as error:
        raise settling.NotSettled(f"never settled after the edge at {edge:.6g} s: {error}") from None
    tail = float(np.mean(loss[centres >= centres[-1] - hold])) - settled

    # an edge that leaves the output where it was points to a deck fault, not a fast switch
    before_start = max(time[0], edge - hold)
    _, before = settling.envelope(time, voltage, freq, before_start, edge)
    change = abs(float(np.mean(settling.loss_db(before))) - settled)
    if change <= tol_db:
        raise FigureError(f"edge at {edge:.4g} s changes the output by {change:.3f} dB, no transition to time")
    return seconds, tail


def report_budget():
    """Budget figures of the plan's start values at each Ron and MIM corner."""
    figures = {}
    for corner in ("passive", "tt", "ss_hot"):
        for mim in budget.MIM_CORNERS:
            values = budget.figures(budget.plan(corner, mim), isolation=corner != "passive")
            for name, value in values.items():
                figures[f"{corner}_{mim}_{name}"] = value

    worst = budget.plan("ss_hot", "high")
    for mode in ("tx", "rx"):
        for name, value in budget.loss_split(worst, mode).items():
            figures[f"split_{mode}_ss_hot_high_{name}_db"] = value
    for name, value in budget.isolation_split(worst).items():
        figures[f"split_iso_ss_hot_high_{name}_db"] = value

    nominal = budget.plan("tt")
    for mode in ("tx", "rx"):
        figures[f"arm_phase_{mode}_deg"] = budget.arm_phase_deg(nominal, mode)
        figures[f"ladder_phase_{mode}_deg"] = budget.arm_phase_deg(nominal, mode, ladder_only=True)

    for corner in ("tt", "ss_hot"):
        figures[f"iso_limit_{corner}_db"] = budget.isolation_limit_db(*budget.RON[corner])

    for mim in budget.MIM_CORNERS:
        figures[f"textbook_ideal_{mim}_il_db"] = budget.insertion_loss(budget.textbook(mim), "tx")
        idle_on = budget.textbook(mim, ron=budget.RON["tt"])
        figures[f"textbook_tt_idle_{mim}_il_db"] = budget.insertion_loss(idle_on, "tx")
    return figures


def edge_list(text):
    try:
        edges = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of times") from None
    if not edges:
        raise argparse.ArgumentTypeError("no edge times")
    return edges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hurpi.figures", description="figures of the Hurpi benches")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sp", help="loss, isolation and return loss of a 3-port Touchstone file")
    command.add_argument("--mode", choices=("tx", "rx"), required=True)
    command.add_argument("file")

    command = commands.add_parser("p1db", help="input 1 dB compression from a swept-power wrdata file")
    command.add_argument("file")
    command.add_argument("--step", type=float, required=True, help="duration of one power step, s")
    command.add_argument("--start", type=float, default=0.0, help="start of the first step, s")
    command.add_argument("--freq", type=float, default=F0)
    command.add_argument("--window", type=float, default=0.5, help="measured fraction at the end of each step")
    command.add_argument("--bound", action="store_true",
                         help="print the top of an uncompressed sweep as a lower bound, flagged, instead of failing")

    command = commands.add_parser("settle", help="settling after TX_EN edges from wrdata files")
    command.add_argument("file", nargs="+")
    command.add_argument("--edges", type=edge_list, required=True, help="TX_EN edge times, s, comma-separated")
    command.add_argument("--tol", type=float, default=0.5, help="band around the settled loss, dB")
    command.add_argument("--freq", type=float, default=F0)
    command.add_argument("--hold", type=float, default=100e-9, help="settled window at the end of each stretch, s")
    command.add_argument("--reference", nargs="+", help="records held in each edge's target mode, one an edge")

    commands.add_parser("budget", help="error budget of the plan's network")
    args = parser.parse_args(argv)

    failures = (FigureError, touchstone.TouchstoneError, wrdata.WrdataError, rf.RfError,
                compression.CompressionError, settling.SettlingError, budget.BudgetError)
    try:
        if args.command == "sp":
            figures = sp(args.file, args.mode)
        elif args.command == "p1db":
            figures = p1db(args.file, args.step, args.start, args.freq, window=args.window, bound=args.bound)
        elif args.command == "settle":
            figures = settle(args.file, args.edges, args.tol, args.freq, args.hold, args.reference)
        else:
            figures = report_budget()
        text = format_figures(figures)
    except failures as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
