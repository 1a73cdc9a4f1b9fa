from pathlib import Path

import pytest

from jacmix import netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inductor", "bias", "lobuf", "gm", "quad", "afload", "ifbuf"]

# where each block of the loops deck sits in the top level
PLACES = {"xbias": "xdut.xbias", "xlo": "xdut.xlo", "xcore": "xdut.xcore", "xif": "xdut.xif"}
# nets of the loops deck that are top-level nets of jacmix, all but the probe's sensing side
NETS = {"lgp": "xdut.gp", "lgn": "xdut.gn"}


def devices(bench, tmp_path):
    # the cells come from signoff in a run, so the test includes them ahead of the deck
    deck = tmp_path / f"{Path(bench).name}.sp"
    # the model's decks take the core from signoff too, where the others include it
    own = (ROOT / "benches" / f"{bench}.sp").read_text(encoding="utf-8")
    cells = CELLS + ([] if "core.spice" in own else ["core"])
    includes = "".join(f".include {ROOT / 'ip' / cell}.spice\n" for cell in cells)
    deck.write_text(f"{bench} with its cells\n{includes}.include {ROOT / 'benches' / bench}.sp\n")
    return netlist.mos_devices(deck)


def top_name(name):
    block, _, rest = name.partition(".")
    return f"{PLACES[block]}.{rest}"


def top_net(net):
    if net in ("0", "vdd", "wide", "lop", "lon", "rfp", "rfn", "ifp", "ifn"):
        return net
    if "." in net:
        block, _, rest = net.partition(".")
        return f"{PLACES[block]}.{rest}"
    return NETS.get(net, f"xdut.{net}")


@pytest.mark.parametrize("bench", ["loops", "model/load"])
def test_deck_with_open_load_gates_wires_the_same_devices_as_the_top_level(bench, tmp_path):
    top = {device.name: device for device in devices("conv", tmp_path)}
    loops = devices(bench, tmp_path)
    assert len(loops) == len(top)
    for device in loops:
        twin = top[top_name(device.name)]
        assert (device.model, device.size) == (twin.model, twin.size), device.name
        for role in ("drain", "gate", "source", "bulk"):
            assert top_net(getattr(device, role)) == getattr(twin, role), f"{device.name} {role}"
