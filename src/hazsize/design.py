"""A design's files, each found from the design key of its spec and nothing else."""

from dataclasses import dataclass
from pathlib import Path

from hazsize import spec


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    spec: Path
    root: Path = Path(".")

    # committed files
    @property
    def record(self):
        return self.root / "designs" / self.name / "sizing.toml"

    @property
    def netlist(self):
        return self.root / "designs" / self.name / f"{self.name}.spice"

    @property
    def lef(self):
        return self.root / "designs" / self.name / f"{self.name}.lef"

    @property
    def config(self):
        return self.root / "signoff" / f"{self.name}.toml"

    # built files
    @property
    def build(self):
        return self.root / "build" / self.name

    @property
    def built_netlist(self):
        return self.build / "views" / f"{self.name}.spice"

    @property
    def benches(self):
        return self.build / "benches"

    @property
    def gds(self):
        return self.build / f"{self.name}.gds"

    @property
    def built_lef(self):
        return self.build / f"{self.name}.lef"

    @property
    def hand_record(self):
        return self.build / "hand" / "sizing.toml"

    @property
    def study(self):
        return self.build / "study.sqlite3"

    @property
    def infeasible_record(self):
        return self.build / "infeasible" / "sizing.toml"

    def runs(self, step):
        return self.build / "runs" / step


def named(conditions, spec_path, root=Path(".")):
    """The design of a spec already read from spec_path, whose file must be named after its design key."""
    spec_path = Path(spec_path)
    if spec_path.stem != conditions.design:
        other = f" or set design = \"{spec_path.stem}\" in it" if spec.DESIGN_NAME.fullmatch(spec_path.stem) else ""
        raise DesignError(f"{spec_path} holds design {conditions.design}, and a spec's file takes the name of its "
                          f"design (specs/NAME.toml holds design NAME). Rename the file {conditions.design}.toml"
                          f"{other}.")
    return Design(conditions.design, spec_path, Path(root))


def of(spec_path, root=Path(".")):
    return named(spec.read(spec_path), spec_path, root)


def configuration(design):
    """The design's sign-off configuration, or an error that says why it is needed and how to write it."""
    if design.config.is_file():
        return design.config
    others = sorted(path for path in design.config.parent.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if others:
        start = (f"Write it from {others[0]} with {design.name} in place of {others[0].stem}, its include naming "
                 f"the limits that {design.spec} names")
    else:
        start = f"Write it with an include naming the limits that {design.spec} names"
    raise DesignError(
        f"{design.config} is missing. The optimizer and the record check simulate at the corners of the spec's "
        f"limits and at the configuration's own [[corner]] tables, and `signoff run` reads the library, the "
        f"benches, the rebuilt views and the faults from it. {start}, as 'Sizing a spec of your own', section 'Sign-off "
        f"configuration', describes. The optimizer takes another file of [[corner]] tables with --config.")
