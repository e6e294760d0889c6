"""The stability bench's booster, opened at the amplifier's gate, against blocks/booster.sp."""
import os
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def subcircuit(path, name):
    """Ports and device lines of one subcircuit, comments dropped."""
    with open(path) as handle:
        lines = [line.split("$")[0].split() for line in handle]
    heads = [i for i, words in enumerate(lines) if words[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise ValueError(f"{path}: {len(heads)} definitions of {name}")
    ports = lines[heads[0]][2:]
    devices = []
    for words in lines[heads[0] + 1:]:
        if words[:1] == [".ends"]:
            return ports, devices
        if words and words[0][0] in "xmrcvi":
            devices.append(words)
    raise ValueError(f"{path}: {name} has no .ends")


def closed_at_gate(ports, devices):
    """The opened booster with its amplifier's gate tied back to in."""
    if ports[1] != "amp":
        raise ValueError("the opened booster's second port is not the amplifier's gate")
    amplifiers = [words for words in devices if words[0] == "xamp"]
    if len(amplifiers) != 1 or amplifiers[0][2] != "amp":
        raise ValueError("the amplifier's gate is not the port amp")
    closed = [words[:2] + ["in"] + words[3:] if words[0] == "xamp" else words for words in devices]
    return ports[:1] + ports[2:], closed


class OpenedBooster(unittest.TestCase):
    def test_same_devices_as_the_block(self):
        block = subcircuit(os.path.join(ROOT, "blocks", "booster.sp"), "booster")
        opened = subcircuit(os.path.join(ROOT, "benches", "stability.sp"), "stability_booster")
        self.assertEqual(closed_at_gate(*opened), block)

    def test_a_changed_device_differs(self):
        block = subcircuit(os.path.join(ROOT, "blocks", "booster.sp"), "booster")
        ports, devices = subcircuit(os.path.join(ROOT, "benches", "stability.sp"), "stability_booster")
        changed = [[w.replace("w=6", "w=3") for w in words] for words in devices]
        self.assertNotEqual(closed_at_gate(ports, changed), block)

    def test_amplifier_gate_left_on_in_fails(self):
        ports, devices = subcircuit(os.path.join(ROOT, "benches", "stability.sp"), "stability_booster")
        tied = [words[:2] + ["in"] + words[3:] if words[0] == "xamp" else words for words in devices]
        with self.assertRaises(ValueError):
            closed_at_gate(ports, tied)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            subcircuit(os.path.join(ROOT, "blocks", "booster.sp"), "nobooster")


if __name__ == "__main__":
    unittest.main()
