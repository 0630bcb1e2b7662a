"""The headroom bench reads Vdsat from replicas of the preamp's pair and tail
(benches/include/preamp_replicas.spice), so their W and L must stay those of
XM1, XM2 and XM5 in circuits/preamp.spice. LVS checks the drawn core against the
netlist, but nothing else ties the replicas to it."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PREAMP = ROOT / "circuits" / "preamp.spice"
REPLICAS = ROOT / "benches" / "include" / "preamp_replicas.spice"

# Each replica parameter pair with the preamp devices that it copies.
COPIES = {"pair": ("XM1", "XM2"), "tail": ("XM5",)}


def device_sizes(netlist):
    """W and L (um) of each instance line in a SPICE text, by instance name."""
    sizes = {}
    for line in netlist.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].upper() != "X":
            continue
        values = dict(re.findall(r"\b([wl])=([0-9.]+)\b", " ".join(fields[1:])))
        if "w" in values and "l" in values:
            sizes[fields[0]] = (float(values["w"]), float(values["l"]))
    return sizes


def replica_sizes(netlist):
    """W and L (um) of each replica, from its .param lines."""
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([0-9.]+)", netlist, re.MULTILINE))
    sizes = {}
    for name in COPIES:
        try:
            sizes[name] = (float(params[f"{name}_w"]), float(params[f"{name}_l"]))
        except KeyError as missing:
            raise ValueError(f"replica parameter {missing} is missing") from None
    return sizes


def differences(preamp_text, replica_text):
    """Each replica whose W or L differs from a device it copies, as readable lines."""
    devices = device_sizes(preamp_text)
    found = []
    for name, size in replica_sizes(replica_text).items():
        for device in COPIES[name]:
            if device not in devices:
                raise ValueError(f"{device} is not in the preamp netlist")
            if devices[device] != size:
                found.append(f"{name} replica {size} differs from {device} {devices[device]}")
    return found


class ReplicaSizes(unittest.TestCase):
    def test_replicas_match_the_preamp(self):
        self.assertEqual(differences(PREAMP.read_text(), REPLICAS.read_text()), [])

    def test_a_resized_tail_is_found(self):
        resized = re.sub(r"^(XM5 .*?) w=32 ", r"\1 w=24 ", PREAMP.read_text(), flags=re.MULTILINE)
        self.assertNotEqual(resized, PREAMP.read_text())
        found = differences(resized, REPLICAS.read_text())
        self.assertEqual(len(found), 1)
        self.assertIn("XM5", found[0])

    def test_a_lengthened_pair_is_found_in_both_devices(self):
        lengthened = re.sub(r"^(XM[12] .*?) l=1 ", r"\1 l=2 ", PREAMP.read_text(), flags=re.MULTILINE)
        found = differences(lengthened, REPLICAS.read_text())
        self.assertEqual(len(found), 2)

    def test_a_missing_parameter_fails(self):
        text = re.sub(r"^\.param tail_l.*$", "", REPLICAS.read_text(), flags=re.MULTILINE)
        with self.assertRaises(ValueError):
            differences(PREAMP.read_text(), text)

    def test_a_missing_device_fails(self):
        text = re.sub(r"^XM5 .*$", "", PREAMP.read_text(), flags=re.MULTILINE)
        with self.assertRaises(ValueError):
            differences(text, REPLICAS.read_text())


if __name__ == "__main__":
    unittest.main()
