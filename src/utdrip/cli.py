import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

from .config import ConfigError, load
from .records import BUILD

PLAIN = BUILD / "plain"


def netlists(argv):
    from . import netlist

    parser = argparse.ArgumentParser(prog="utdrip netlists")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    config = load(args.config)
    cells = [cell.name for cell in config.cells]
    # each library's cells are extracted with the signoff configuration that judges them,
    # which holds their joined rails
    for library in config.libraries.values():
        members = [name for name in cells if name in library.cells]
        if members:
            netlist.extract(members, library.signoff or config.signoff)
    if config.spice:
        netlist.extract_plain(cells, config.spice, PLAIN / "netlists")
    return 0


def lib(argv):
    from .liberty import writer

    parser = argparse.ArgumentParser(prog="utdrip lib")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    config = load(args.config)
    extra = ["--config", args.config] if args.config else []

    # Old written libraries go first, so a library left out now is not signed off from an
    # earlier run.
    for old in (BUILD / "lib").glob("*/*.lib"):
        old.unlink()

    for corner in config.corners:
        status = writer.main(["char", "--corner", corner.name, *extra])
        if status:
            return status
    for corner in config.corners:
        for library in corner.released_libraries:
            status = writer.main(["merge", "--corner", corner.name, "--library", library, *extra])
            if status:
                return status
    return 0


def compare(argv):
    from . import compare as comparator
    from .compare import corners

    parser = argparse.ArgumentParser(prog="utdrip compare")
    parser.add_argument("--config", default=None)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args, rest = parser.parse_known_args(argv)
    config = load(args.config)
    # each corner reads its own kit file and writes its own findings
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(comparator.main, ["--corner", corner.name, *rest])
                for corner in config.corners]
        statuses = [job.result() for job in jobs]
    failed = [corner.name for corner, status in zip(config.corners, statuses) if status]
    if failed:
        print(f"compare: failed at {', '.join(failed)}", file=sys.stderr)
        return max(statuses)
    try:
        corners.main(config, BUILD)
    except corners.CornersError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


def dispatch(name):
    def run(argv):
        module = __import__(f"utdrip.{name}", fromlist=["main"])
        return module.main(argv)
    return run


COMMANDS = {
    "netlists": netlists,
    "models": dispatch("models"),
    "states": dispatch("states"),
    "capacitance": dispatch("capacitance"),
    "lowsupply": dispatch("lowsupply"),
    "monitor": dispatch("monitor"),
    "study": dispatch("study"),
    "temperature": dispatch("temperature"),
    "compare": compare,
    "lib": lib,
    "libcheck": dispatch("liberty.check"),
    "mapcheck": dispatch("mapping"),
    "proof": dispatch("proof"),
    "gates": dispatch("gates"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: utdrip {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    try:
        return COMMANDS[argv[0]](argv[1:])
    except ConfigError as error:
        print(f"utdrip: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
