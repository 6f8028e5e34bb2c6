import tomllib
from dataclasses import dataclass
from pathlib import Path

from imprintflops.netlist import Circuit

KINDS = ("nfet", "pfet")
BREAK = "|"
SIZING = "sizing.toml"

# A cell that cannot close on poly and li1 may take at most two of the seven
# met1 tracks between the rails (the architecture's row template).
INNER_TRACKS = 7
MET1_TRACKS_AT_MOST = 2


class StickError(Exception):
    pass


@dataclass(frozen=True)
class Stick:
    path: Path
    cell: str
    strips: dict[str, tuple[str, ...]]
    fingers: dict[str, int]
    seed: int | None = None
    met1_tracks: tuple[int, ...] = ()


@dataclass(frozen=True)
class Gate:
    column: int
    device: str
    finger: int
    net: str
    width: float
    length: float


@dataclass(frozen=True)
class Diffusion:
    kind: str
    gates: tuple[Gate, ...]
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Placement:
    cell: str
    columns: int
    diffusions: tuple[Diffusion, ...]


# LOADING

def _sequence(path: Path, kind: str, sequence, circuit: Circuit | None) -> tuple[str, ...]:
    if not isinstance(sequence, list):
        raise StickError(f"{path}: strip {kind}: sequence is not a list")
    if not any(token != BREAK for token in sequence):
        raise StickError(f"{path}: strip {kind} is empty")

    # Without the schematic a missing label or device only shows where the
    # alternation of nets and devices breaks down, at the next break or the end.
    devices = set(circuit.devices) if circuit else set()
    nets = circuit.nets() - devices if circuit else set()
    last = "start"
    previous = ""
    for item, token in enumerate(sequence, start=1):
        if not isinstance(token, str) or token.split() != [token]:
            raise StickError(f"{path}: strip {kind} item {item} {token!r}: not a name")
        where = f"{path}: strip {kind} item {item} {token!r}"
        if token == BREAK:
            if last == "device":
                raise StickError(f"{where}: expected a net")
            last = "start" if last == "start" else "break"
        elif last == "net":
            if token in nets:
                raise StickError(f"{where}: no device between diffusion labels "
                                 f"{previous} and {token}")
            last = "device"
        else:
            if token in devices and last == "device":
                raise StickError(f"{where}: no diffusion label between devices "
                                 f"{previous} and {token}")
            if token in devices:
                raise StickError(f"{where}: no diffusion label before device {token}")
            last = "net"
        previous = token
    if last != "net":
        raise StickError(f"{path}: strip {kind} item {len(sequence)} {sequence[-1]!r}: "
                         f"expected a net at the end")
    return tuple(sequence)


def _read(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StickError(f"{path}: cannot read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise StickError(f"{path}: not TOML ({error})") from None


def _sizing(path: Path):
    """The [fingers] table and the routing seed of a sizing file. Its widths are the schematic's."""
    data = _read(path)
    for key in data:
        if key not in ("seed", "width", "fingers"):
            raise StickError(f"{path}: unknown key {key!r}")
    return data.get("fingers", {}), data.get("seed")


def load(path, circuit: Circuit | None = None) -> Stick:
    """Read a stick and the finger counts and seed of a sizing.toml beside it. Given the schematic, a missing
    label or device is named where it is missing."""
    path = Path(path)
    data = _read(path)

    for key in data:
        if key not in ("cell", "seed", "met1_tracks", "strip", "fingers"):
            raise StickError(f"{path}: unknown key {key!r}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise StickError(f"{path}: cell is missing or not a name")

    # Strips
    strips: dict[str, tuple[str, ...]] = {}
    tables = data.get("strip")
    if not isinstance(tables, list):
        raise StickError(f"{path}: no [[strip]] tables")
    for number, table in enumerate(tables, start=1):
        if not isinstance(table, dict):
            raise StickError(f"{path}: strip {number} is not a table")
        for key in table:
            if key not in ("type", "sequence"):
                raise StickError(f"{path}: strip {number}: unknown key {key!r}")
        kind = table.get("type")
        if kind not in KINDS:
            raise StickError(f"{path}: strip {number}: type {kind!r} is not nfet or pfet")
        if kind in strips:
            raise StickError(f"{path}: strip {number}: a second {kind} strip")
        if "sequence" not in table:
            raise StickError(f"{path}: strip {kind} has no sequence")
        strips[kind] = _sequence(path, kind, table["sequence"], circuit)
    for kind in KINDS:
        if kind not in strips:
            raise StickError(f"{path}: no {kind} strip")

    # Devices
    devices: dict[str, str] = {}
    nets: dict[str, str] = {}
    for kind in KINDS:
        for diffusion in segments(strips[kind]):
            for index, (item, token) in enumerate(diffusion):
                where = f"strip {kind} item {item}"
                if index % 2 == 0:
                    nets.setdefault(token, where)
                elif token in devices:
                    raise StickError(f"{path}: {where} {token!r}: device listed twice, "
                                     f"also at {devices[token]}")
                else:
                    devices[token] = where
    for device, where in devices.items():
        if device in nets:
            raise StickError(f"{path}: {where} {device!r}: expected a device, "
                             f"{device} labels a diffusion at {nets[device]}")

    # Fingers, from the stick and from the sizing file beside it
    sources = {path: data.get("fingers", {})}
    seeds = {path: data.get("seed")}
    sizing = path.parent / SIZING
    if sizing.exists():
        sources[sizing], seeds[sizing] = _sizing(sizing)
    fingers: dict[str, int] = {}
    found: dict[str, Path] = {}
    for source, table in sources.items():
        if not isinstance(table, dict):
            raise StickError(f"{source}: fingers is not a table")
        for device, count in table.items():
            if device in found:
                raise StickError(f"{found[device]}: fingers {device!r}: given again in {source}")
            if device not in devices:
                raise StickError(f"{source}: fingers {device!r}: not a device of any strip")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise StickError(f"{source}: fingers {device!r}: {count!r} is not a positive integer")
            fingers[device] = count
            found[device] = source

    # Routing seed, from the stick or from the sizing file
    given = {source: seed for source, seed in seeds.items() if seed is not None}
    if len(given) > 1:
        raise StickError(f"{sizing}: seed given again, also in {path}")
    seed = None
    for source, seed in given.items():
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise StickError(f"{source}: seed {seed!r} is not a positive integer")

    # Inner met1 tracks the cell may use
    tracks = data.get("met1_tracks", [])
    if (not isinstance(tracks, list) or len(tracks) > MET1_TRACKS_AT_MOST or len(set(tracks)) != len(tracks)
            or any(isinstance(t, bool) or not isinstance(t, int) or not 1 <= t <= INNER_TRACKS for t in tracks)):
        raise StickError(f"{path}: met1_tracks {tracks!r} is not a list of at most {MET1_TRACKS_AT_MOST} "
                         f"different tracks from 1 to {INNER_TRACKS}")

    return Stick(path, cell, strips, fingers, seed, tuple(sorted(tracks)))


def segments(sequence) -> tuple[tuple[tuple[int, str], ...], ...]:
    """Each diffusion of a loaded sequence as (item, token) pairs, items counted from 1."""
    diffusions = []
    current: list[tuple[int, str]] = []
    for item, token in enumerate(sequence, start=1):
        if token == BREAK:
            if current:
                diffusions.append(tuple(current))
            current = []
        else:
            current.append((item, token))
    if current:
        diffusions.append(tuple(current))
    return tuple(diffusions)


# PLACEMENT

def _finger_nets(stick: Stick, kind: str, item: int, device, fingers: int, left: str,
                 right: str) -> list[str]:
    if fingers % 2 == 0 and left != right:
        raise StickError(f"{stick.path}: strip {kind} item {item} {device.name!r}: "
                         f"{fingers} fingers need one net on both sides, the stick has "
                         f"{left} and {right}")
    if left == device.drain:
        other = device.source
    elif left == device.source:
        other = device.drain
    else:
        # A wrong label is drawn as it stands, so that LVS reports it
        other = right if fingers % 2 else device.drain
    nets = [left if finger % 2 == 0 else other for finger in range(fingers)]
    return nets + [right]


def place(stick, circuit: Circuit) -> Placement:
    diffusions = []
    columns = 0
    for kind in KINDS:
        column = 0
        labels: list[str] = []
        gates: list[Gate] = []
        sequence = stick.strips[kind]
        for item, token in enumerate(sequence, start=1):
            if token == BREAK:
                if labels:
                    diffusions.append(Diffusion(kind, tuple(gates), tuple(labels)))
                labels, gates = [], []
                column += 1
                continue
            if len(labels) == len(gates):
                labels.append(token)
                continue

            # Device between labels[-1] and the next token
            device = circuit.devices.get(token)
            if device is None:
                raise StickError(f"{stick.path}: strip {kind} item {item} {token!r}: "
                                 f"no device {token} in the schematic")
            fingers = stick.fingers.get(token, 1)
            right = sequence[item]
            nets = _finger_nets(stick, kind, item, device, fingers, labels[-1], right)
            for finger in range(fingers):
                gates.append(Gate(column, token, finger, device.gate, device.width / fingers,
                                  device.length))
                column += 1
            labels.extend(nets[1:-1])
        if labels:
            diffusions.append(Diffusion(kind, tuple(gates), tuple(labels)))
        columns = max(columns, column)
    return Placement(stick.cell, columns, tuple(diffusions))
