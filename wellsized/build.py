import argparse
import importlib.util
import sys
import traceback
from pathlib import Path

from . import gds, generate, lef, network, rules, templates

CELL_ERRORS = (generate.GenerateError, network.NetworkError, templates.TemplateError, rules.RuleError)


class ViewError(OSError):
    pass


# CELLS
def cell_names(root=rules.ROOT):
    return sorted(path.name for path in (root / "cells").iterdir() if (path / f"{path.name}.py").is_file())


def generator_path(name, root=rules.ROOT):
    return root / "cells" / name / f"{name}.py"


def load_cell(name, root=rules.ROOT):
    path = generator_path(name, root)
    if not path.is_file():
        raise generate.GenerateError(f"{path}: no generator for cell {name}")
    spec = importlib.util.spec_from_file_location(f"cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "CELL"):
        raise generate.GenerateError(f"{path}: defines no CELL")
    return module.CELL


# VIEWS
def views(name, out):
    out = Path(out)
    return out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef"


def remove_views(name, out):
    for path in views(name, out):
        for stale in (path, path.with_name(path.name + ".part")):
            # Only files are removed. A directory in the place of a view is left standing.
            if not (stale.is_file() or stale.is_symlink()):
                continue
            try:
                stale.unlink()
            except OSError as error:
                raise ViewError(f"{stale}: cannot remove the old view ({error.strerror})") from error


def _write(writer, layout, path, table):
    try:
        writer(layout, path, table)
    except OSError as error:
        detail = error.strerror or str(error)
        if error.filename and Path(error.filename) != path:
            detail = f"{error.filename}: {detail}"
        raise ViewError(f"{path}: cannot write ({detail})") from error


def build(name, out, table, root=rules.ROOT):
    gds_path, lef_path = views(name, out)
    remove_views(name, out)
    try:
        layout = generate.generate(load_cell(name, root), table)
        _write(gds.write, layout, gds_path, table)
        _write(lef.write, layout, lef_path, table)
    except BaseException:
        remove_views(name, out)
        raise
    return layout


# ERROR LINES
def describe(error, generator, table_path):
    """One line for stderr that begins with the file at fault."""
    if isinstance(error, ViewError):
        return str(error)
    if isinstance(error, SyntaxError) and error.filename:
        return f"{error.filename}:{error.lineno}: {type(error).__name__}: {error.msg}"

    text = " ".join(line.strip() for line in str(error).splitlines() if line.strip())
    if text.startswith((f"{generator}:", f"{table_path}:")):
        return text
    text = text.removeprefix(f"{generator.stem}: ")
    if not isinstance(error, CELL_ERRORS):
        text = f"{type(error).__name__}: {text}" if text else type(error).__name__

    frames = traceback.extract_tb(error.__traceback__)
    here = [frame.lineno for frame in frames if Path(frame.filename).resolve() == generator.resolve()]
    if here:
        return f"{generator}:{here[-1]}: {text}"
    if not isinstance(error, CELL_ERRORS) and frames:
        text += f" (raised at {frames[-1].filename}:{frames[-1].lineno})"
    return f"{generator}: {text}"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.build")
    parser.add_argument("--out", type=Path, default=Path("build"), help="folder of gds/ and lef/ (default build)")
    parser.add_argument("--rules", type=Path, default=rules.RULES, metavar="PATH",
                        help="rule table (default rules/sky130_hd.toml)")
    parser.add_argument("cells", nargs="*", help="cells to build (default every cell under cells/)")
    args = parser.parse_args(argv)
    names = args.cells or cell_names()
    failed = 0

    try:
        table = rules.load(args.rules)
    except rules.RuleError as error:
        print(error, file=sys.stderr)
        for name in names:
            try:
                remove_views(name, args.out)
            except ViewError as view_error:
                print(view_error, file=sys.stderr)
        return 1

    for name in names:
        try:
            layout = build(name, args.out, table)
        except Exception as error:
            print(describe(error, generator_path(name), table["_path"]), file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {layout.width / rules.NM:.2f} x {layout.height / rules.NM:.2f} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
