import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LEVELS = ["frontend", "neighbour", "xtc", "ctle2", "receiver", "slicer", "demux", "clocks", "lane2"]
LEAVES = ["term", "vrefdac", "sdc", "lpf", "hpf", "vga", "adder", "ctle", "strongarm", "srlatch", "dff", "clkbuf", "bias"]


def joined_lines(path):
    """The file's lines with SPICE continuation lines joined to the line before."""
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """Subcircuit name -> list of element lines, continuation lines joined."""
    found = {}
    current = None
    for line in joined_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            if current in found:
                raise ValueError(f"{current} is defined twice")
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current].append(words)
    return found


def subcircuit_headers(path):
    """Subcircuit name -> its port names, continuation lines joined."""
    found = {}
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def instance_target(words):
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    return names[-1]


class LaneNetlistTest(unittest.TestCase):
    """Every instance under lane 2 and the neighbours' front ends resolves to
    transistor leaves netlisted from xschem, with nothing but FinFETs, resistors
    and capacitors inside."""

    @classmethod
    def setUpClass(cls):
        cls.leaves = {}
        for leaf in LEAVES:
            path = os.path.join(ROOT, "build", "cells", leaf + ".spice")
            if not os.path.exists(path):
                raise AssertionError(f"leaf netlist {path} is missing; run make netlists")
            cls.leaves.update(subcircuits(path))
        cls.levels = {}
        for level in LEVELS:
            cls.levels.update(subcircuits(os.path.join(ROOT, "spice", level + ".sp")))
        others = set(glob.glob(os.path.join(ROOT, "spice", "*.sp"))) - \
            {os.path.join(ROOT, "spice", level + ".sp") for level in LEVELS}
        cls.unlisted = sorted(os.path.basename(path) for path in others)

    def walk(self, name, seen):
        if name in self.leaves:
            for words in self.leaves[name]:
                kind = words[0][0].upper()
                self.assertIn(kind, "NRC", f"{name} holds {words[0]}, which is no FinFET, resistor or capacitor")
                if kind == "N":
                    self.assertRegex(words[5], r"^[np]mos_(lvt|rvt|slvt|sram)$", f"{name}: {words[0]} model")
            seen.add(name)
            return
        self.assertIn(name, self.levels, f"{name} is neither a listed level nor an xschem leaf")
        for words in self.levels[name]:
            kind = words[0][0].upper()
            if kind == "X":
                self.walk(instance_target(words), seen)
            else:
                self.fail(f"level {name} holds {words[0]}; levels hold only instances")

    def test_lane2_is_transistors_only(self):
        seen = set()
        self.walk("lane2", seen)
        self.assertTrue({"term", "vrefdac", "sdc", "lpf", "hpf", "vga", "adder", "ctle", "strongarm",
                         "srlatch", "dff", "clkbuf", "bias"} <= seen)

    def test_neighbour_front_end_is_transistors_only(self):
        seen = set()
        self.walk("neighbour", seen)
        self.assertTrue({"term", "vrefdac", "sdc", "bias"} <= seen)

    def test_slicer_clocks_come_from_the_buffers_alone(self):
        elements = self.levels["lane2"]
        ports = set(subcircuit_headers(os.path.join(ROOT, "spice", "lane2.sp"))["lane2"])
        slicers = [words for words in elements if instance_target(words) == "slicer"]
        self.assertEqual(len(slicers), 2)
        for slicer in slicers:
            clock = slicer[3]
            self.assertNotIn(clock, ports, f"{slicer[0]}: clock net {clock} is a port of lane2")
            users = [words[0] for words in elements if clock in words[1:-1]]
            others = [name for name in users if name.lower() not in ("xclocks", "xslice0", "xslice180")]
            self.assertEqual(others, [], f"clock net {clock} of {slicer[0]} also reaches {others}")

    def test_quiet_wake_lane_is_lane2_without_its_demux(self):
        idle = os.path.join(ROOT, "benches", "idle.sp")
        quiet = subcircuits(idle)["lane2_quiet"]
        lane = [words for words in self.levels["lane2"] if instance_target(words) != "demux"]
        self.assertEqual(len(lane), len(self.levels["lane2"]) - 1)
        self.assertEqual(subcircuit_headers(idle)["lane2_quiet"],
                         subcircuit_headers(os.path.join(ROOT, "spice", "lane2.sp"))["lane2"])
        self.assertEqual(sorted(quiet), sorted(lane))

    def test_no_other_level_files(self):
        self.assertEqual(self.unlisted, [], "a SPICE file outside the listed levels could stand in for a block")

    def test_leaf_devices_named_for_osdi(self):
        for name, elements in self.leaves.items():
            for words in elements:
                if re.match(r"^[mM]", words[0]):
                    self.fail(f"{name}: {words[0]} must start with N to reach the OSDI model")


if __name__ == "__main__":
    unittest.main()
