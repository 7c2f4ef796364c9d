import argparse
import sys

from artsize import cli
from artsize.devices import DEVICES
from artsize.kit import CORNERS, DEFAULT_KIT
from artsize.tables import DEFAULT_FOLDER, TEMPERATURES


def tables(arguments):
    from artsize.tables import build_tables

    paths = build_tables(
        arguments.device,
        arguments.corner,
        arguments.temp,
        folder=arguments.folder,
        kit_name=arguments.kit,
        jobs=arguments.jobs,
        force=arguments.force,
    )
    if arguments.export_mat:
        from artsize.export import export_mat

        for path in paths:
            print(f"wrote {export_mat(path)}")
    return 0


def plot(arguments):
    from artsize.plot import plot_device

    print(f"wrote {plot_device(arguments.device, arguments.corner, arguments.temp, arguments.vds, arguments.vsb, arguments.folder, arguments.out)}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="artsize", description="gm/ID sizing of SKY130 analog blocks.")
    commands = top.add_subparsers(dest="command", required=True)

    build = commands.add_parser("tables", help="build gm/ID tables by batch ngspice")
    build.add_argument("--device", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    build.add_argument("--corner", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    build.add_argument("--temp", nargs="+", type=int, default=list(TEMPERATURES), choices=TEMPERATURES)
    build.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs; the cores present by default")
    build.add_argument("--folder", default=str(DEFAULT_FOLDER))
    build.add_argument("--kit", default=DEFAULT_KIT)
    build.add_argument("--force", action="store_true", help="rebuild tables that are up to date")
    build.add_argument("--export-mat", action="store_true", help="also write each table for pygmid and the MATLAB scripts")
    build.set_defaults(run=tables)

    chart = commands.add_parser("plot", help="draw the design charts of one device")
    chart.add_argument("--device", required=True, choices=list(DEVICES))
    chart.add_argument("--corner", default="tt", choices=list(CORNERS))
    chart.add_argument("--temp", type=int, default=27)
    chart.add_argument("--vds", type=float, default=0.6)
    chart.add_argument("--vsb", type=float, default=0.0)
    chart.add_argument("--folder", default=str(DEFAULT_FOLDER))
    chart.add_argument("--out", default=None, help="PNG file; build/plots/DEVICE_CORNER_TEMP.png by default")
    chart.set_defaults(run=plot)

    commands.add_parser("accuracy", help="lookups against direct ngspice operating points (artsize accuracy --help)")
    commands.add_parser("size", help="size a block from the tables and check its headroom (artsize size ota --help)")
    commands.add_parser("agree", help="hold the prediction to an ngspice run of the netlist (artsize agree ota --help)")
    commands.add_parser("powerup", help="power the OTA up from 0 V at the corners (artsize powerup --help)")
    commands.add_parser("step", help="step the OTA's input by 0.5 V in the closed loop (artsize step --help)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # The accuracy check, the sizing, the agreement check, the power-up test and the step test parse
    # their own options.
    if argv[:1] == ["accuracy"]:
        from artsize import accuracy as check

        return check.main(argv[1:])
    if argv[:2] == ["size", "comparator"]:
        from artsize.comparator import sizing

        return sizing.main(argv[2:])
    if argv[:2] == ["size", "tgate"]:
        from artsize.tgate import sizing

        return sizing.main(argv[2:])
    if argv[:1] == ["size"]:
        from artsize.ota import size_command

        return size_command.main(argv[1:])
    if argv[:2] == ["agree", "comparator"]:
        from artsize.comparator import agreement

        return agreement.main(argv[2:])
    if argv[:2] == ["agree", "tgate"]:
        from artsize.tgate import agreement

        return agreement.main(argv[2:])
    if argv[:1] == ["agree"]:
        from artsize.ota import agreement

        return agreement.main(argv[1:])
    if argv[:1] == ["powerup"]:
        from artsize.benches import powerup

        return powerup.main(argv[1:])
    if argv[:1] == ["step"]:
        from artsize.benches import step

        return step.main(argv[1:])
    arguments = parser().parse_args(argv)
    return arguments.run(arguments)


def entry():
    sys.exit(cli.run(main))


if __name__ == "__main__":
    entry()
