"""Row template reader."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

DBU_PER_UM = 1000


class TemplateError(Exception):
    """A template file that can't serve as a row specification."""


@dataclass(frozen=True)
class Template:
    """A row template with every length in integer database units (1 nm)."""

    path: Path
    name: str
    grid: int
    height: int
    site_name: str
    site_width: int
    site_symmetry: str
    rail_layer: str
    rail_width: int
    vss_y: int
    vdd_y: int
    y_track_pitch: int
    y_track_first: int
    y_track_last: int
    x_track_offset: int
    x_track_pitch: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_bands: tuple
    psd_overhang: int
    substrate_tie: tuple
    nwell_tie: tuple
    nwell_tie_inset: int
    tap_cell: str
    tap_distance: int
    ring_min_width: int
    mirror_tolerance_pct: int
    latch_match_tolerance_pct: int

    def pin_track_ys(self):
        """Y of every track that may hold a pin."""
        return [self.y_track_pitch * k for k in range(self.y_track_first, self.y_track_last + 1)]

    def tap_placement(self, tie_inset=None):
        """First tap's farthest inset from a row end and the widest tap pitch.

        tie_inset is the distance from the tap cell's side edge to its tie,
        by default the template's.
        """
        if tie_inset is None:
            tie_inset = self.nwell_tie_inset
        reach = self.tap_distance - tie_inset
        if reach <= 0:
            raise TemplateError(f"{self.path}: tap tie inset {tie_inset} nm leaves no reach")
        return reach, 2 * reach


class _Reader:
    """Looks up keys and converts lengths, naming the file and key in every error."""

    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.grid = None

    def raw(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError(f"{self.path}: missing key '{key}'")
            node = node[part]
        return node

    def text(self, key):
        value = self.raw(key)
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{self.path}: key '{key}' must be a non-empty string")
        return value

    def integer(self, key):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{self.path}: key '{key}' must be a whole number")
        return value

    def number(self, key, value=None):
        if value is None:
            value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{self.path}: key '{key}' must be a number")
        return value

    def length(self, key, value=None):
        """A length in um as integer nm, refused unless it sits on the grid."""
        um = self.number(key, value)
        nm = round(um * DBU_PER_UM)
        if abs(um * DBU_PER_UM - nm) > 1e-6:
            raise TemplateError(f"{self.path}: key '{key}' = {um} um is not a whole number of nm")
        if self.grid is not None and nm % self.grid != 0:
            raise TemplateError(
                f"{self.path}: key '{key}' = {um} um is off the {self.grid} nm manufacturing grid")
        return nm

    def interval(self, key, value=None):
        if value is None:
            value = self.raw(key)
        if not isinstance(value, list) or len(value) != 2:
            raise TemplateError(f"{self.path}: key '{key}' must be a pair [bottom, top]")
        low, high = (self.length(key, v) for v in value)
        if low >= high:
            raise TemplateError(f"{self.path}: key '{key}' has bottom {low} nm not below top {high} nm")
        return low, high


def load(path):
    """Read a template file; any fault is a TemplateError naming the file and key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TemplateError(f"{path}: can't read: {error.strerror}") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: not a TOML file: {error}") from error
    read = _Reader(path, data)

    # Grid first, then every length against it
    grid = read.length("manufacturing_grid_um")
    if grid <= 0:
        raise TemplateError(f"{path}: key 'manufacturing_grid_um' must be positive")
    read.grid = grid

    bands = read.raw("psd.bands_um")
    if not isinstance(bands, list) or not bands:
        raise TemplateError(f"{path}: key 'psd.bands_um' must be a list of [bottom, top] pairs")

    template = Template(
        path=path,
        name=read.text("name"),
        grid=grid,
        height=read.length("height_um"),
        site_name=read.text("site.name"),
        site_width=read.length("site.width_um"),
        site_symmetry=read.text("site.symmetry"),
        rail_layer=read.text("rails.layer"),
        rail_width=read.length("rails.width_um"),
        vss_y=read.length("rails.vss_y_um"),
        vdd_y=read.length("rails.vdd_y_um"),
        y_track_pitch=read.length("y_tracks.pitch_um"),
        y_track_first=read.integer("y_tracks.first"),
        y_track_last=read.integer("y_tracks.last"),
        x_track_offset=read.length("x_tracks.offset_um"),
        x_track_pitch=read.length("x_tracks.pitch_um"),
        nwell_bottom=read.length("nwell.bottom_um"),
        nwell_top=read.length("nwell.top_um"),
        nwell_overhang=read.length("nwell.side_overhang_um"),
        psd_bands=tuple(read.interval("psd.bands_um", band) for band in bands),
        psd_overhang=read.length("psd.side_overhang_um"),
        substrate_tie=read.interval("ties.substrate_um"),
        nwell_tie=read.interval("ties.nwell_um"),
        nwell_tie_inset=read.length("ties.nwell_inset_um"),
        tap_cell=read.text("tap.cell"),
        tap_distance=read.length("tap.distance_um"),
        ring_min_width=read.length("guard_ring.min_width_um"),
        mirror_tolerance_pct=read.integer("tolerance.mirror_pct"),
        latch_match_tolerance_pct=read.integer("tolerance.latch_match_pct"),
    )

    # Row consistency
    for key, value in (("height_um", template.height), ("site.width_um", template.site_width),
                       ("rails.width_um", template.rail_width), ("y_tracks.pitch_um", template.y_track_pitch),
                       ("x_tracks.pitch_um", template.x_track_pitch), ("tap.distance_um", template.tap_distance),
                       ("ties.nwell_inset_um", template.nwell_tie_inset)):
        if value <= 0:
            raise TemplateError(f"{path}: key '{key}' must be positive")
    if template.nwell_bottom >= template.nwell_top:
        raise TemplateError(f"{path}: key 'nwell' has bottom_um not below top_um")
    if not 0 < template.y_track_first <= template.y_track_last:
        raise TemplateError(f"{path}: keys 'y_tracks.first' and 'y_tracks.last' give no pin track")
    return template
