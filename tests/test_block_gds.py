# ======================================================================
# test_block_gds.py
# Tests of the block's GDS merge and picture
# ======================================================================
import os
import random
import sys
import tempfile
import unittest
from unittest import mock

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "block"))

import merge_gds  # noqa: E402
import picture    # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
# DEF text kept as .txt, since the repository ignores *.def as build output
DEF_TEXT = os.path.join(CASES, "block_merge_def.txt")
LEF = os.path.join(CASES, "block_merge_cell.lef")
# PDK_ROOT names the kit; without it the module fails to load
TECH_LEF = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                        "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def write_cell_gds(path, name="test_cell"):
    """A cell GDS with one met1 box, as Magic would give it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 1000, 460, 1300))
    layout.write(path)


def write_noise_gds(path, boxes_per_layer=10000, seed=1):
    """A dcs_block of random boxes on li1 to met3, whose PNG is about 600 kB."""
    generator = random.Random(seed)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dcs_block")
    for layer in (67, 68, 69, 70):
        shapes = cell.shapes(layout.layer(layer, 20))
        for _ in range(boxes_per_layer):
            x = generator.randrange(0, 100000, 50)
            y = generator.randrange(0, 100000, 50)
            shapes.insert(db.Box(x, y, x + generator.randrange(100, 600, 50),
                                 y + generator.randrange(100, 600, 50)))
    layout.write(path)


class MergeTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.def_path = os.path.join(self.folder.name, "test_block.def")
        with open(DEF_TEXT) as source, open(self.def_path, "w") as target:
            target.write(source.read())
        self.gds = os.path.join(self.folder.name, "test_cell.gds")
        self.out = os.path.join(self.folder.name, "test_block.gds")
        write_cell_gds(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def test_merge_labels_the_pin(self):
        problems = merge_gds.merge(self.def_path, [TECH_LEF, LEF], [self.gds], "test_block", self.out)
        self.assertEqual(problems, [])
        self.assertIn(("a", 70, 16), merge_gds.labels(self.out, "test_block"))

    def test_flipped_instance_stays_in_its_row(self):
        merge_gds.merge(self.def_path, [TECH_LEF, LEF], [self.gds], "test_block", self.out)
        layout = db.Layout()
        layout.read(self.out)
        top = layout.cell("test_block")
        boxes = sorted(instance.bbox().to_dtype(layout.dbu).bottom
                       for instance in top.each_inst())
        # met1 box of the FS cell lies at 4.76 + 2.38 - 1.30 = 5.84 um
        self.assertAlmostEqual(boxes[0], 3.38, places=3)
        self.assertAlmostEqual(boxes[1], 5.84, places=3)

    def test_missing_def_fails(self):
        problems = merge_gds.merge(self.def_path + ".none", [TECH_LEF, LEF], [self.gds],
                                   "test_block", self.out)
        self.assertTrue(problems)
        self.assertFalse(os.path.exists(self.out))

    def test_missing_lef_macro_fails(self):
        problems = merge_gds.merge(self.def_path, [TECH_LEF], [self.gds], "test_block", self.out)
        self.assertIn("cell test_cell has no LEF macro", problems)
        self.assertFalse(os.path.exists(self.out))

    def test_missing_cell_gds_fails(self):
        other = os.path.join(self.folder.name, "other.gds")
        write_cell_gds(other, "other_cell")
        problems = merge_gds.merge(self.def_path, [TECH_LEF, LEF], [other], "test_block", self.out)
        self.assertIn("cell test_cell has no GDS", problems)

    def test_wrong_top_fails(self):
        problems = merge_gds.merge(self.def_path, [TECH_LEF, LEF], [self.gds], "no_block", self.out)
        self.assertEqual(problems, ["the DEF holds no cell no_block"])

    def test_unlabelled_pin_fails(self):
        code = merge_gds.main(["--def", self.def_path, "--lef", TECH_LEF, LEF, "--gds", self.gds,
                               "--top", "test_block", "--out", self.out,
                               "--pins", "a", "b"])
        self.assertEqual(code, 1)
        self.assertFalse(os.path.exists(self.out))

    def test_garbled_def_fails(self):
        garbled = os.path.join(self.folder.name, "garbled.def")
        with open(garbled, "w") as handle:
            handle.write("DESIGN test_block ;\nCOMPONENTS 1 ;\n - lower\n")
        with self.assertRaises(Exception):
            merge_gds.merge(garbled, [TECH_LEF, LEF], [self.gds], "test_block", self.out)


class PictureTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.png = os.path.join(self.folder.name, "block.png")

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_gds_fails(self):
        self.assertTrue(picture.render(os.path.join(self.folder.name, "none.gds"), self.png))

    def test_wrong_top_fails(self):
        gds = os.path.join(self.folder.name, "cell.gds")
        write_cell_gds(gds)
        self.assertEqual(picture.render(gds, self.png), ["%s holds no cell dcs_block" % gds])

    def test_garbled_gds_fails(self):
        gds = os.path.join(self.folder.name, "garbled.gds")
        with open(gds, "wb") as handle:
            handle.write(b"not a stream file")
        with self.assertRaises(Exception):
            picture.render(gds, self.png)

    def test_picture_of_a_block(self):
        gds = os.path.join(self.folder.name, "dcs_block.gds")
        write_cell_gds(gds, "dcs_block")
        self.assertEqual(picture.render(gds, self.png), [])
        self.assertLess(os.path.getsize(self.png), picture.SIZE_LIMIT_BYTES)

    def test_picture_over_the_limit_fails(self):
        gds = os.path.join(self.folder.name, "dcs_block.gds")
        write_noise_gds(gds)
        problems = picture.render(gds, self.png)
        self.assertEqual(len(problems), 1)
        self.assertRegex(problems[0], r" is \d+ bytes, over 300000$")

    # Test change: the limit is set to the picture's own size and to one
    # byte under it, since no drawing lands a PNG at exactly 300,001 bytes
    def test_picture_one_byte_over_the_limit_fails(self):
        gds = os.path.join(self.folder.name, "dcs_block.gds")
        write_cell_gds(gds, "dcs_block")
        self.assertEqual(picture.render(gds, self.png), [])
        size = os.path.getsize(self.png)

        with mock.patch.object(picture, "SIZE_LIMIT_BYTES", size):
            self.assertEqual(picture.render(gds, self.png), [])
        self.assertEqual(os.path.getsize(self.png), size)

        with mock.patch.object(picture, "SIZE_LIMIT_BYTES", size - 1):
            problems = picture.render(gds, self.png)
        self.assertEqual(problems, ["%s is %d bytes, over %d" % (self.png, size, size - 1)])


if __name__ == "__main__":
    unittest.main()
