import io
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import light_shield  # noqa: E402


# a via4 on a metal4 pad labelled vss ties the sheet
def tie(x, y, net="vss"):
    shapes = [((71, 20), (x - 0.6, y - 0.6, x + 0.6, y + 0.6)), ((71, 44), (x - 0.4, y - 0.4, x + 0.4, y + 0.4))]
    return shapes, [((71, 5), net, x, y)]


def write_cell(path, shapes, labels=(), at=(11, 12.5), net="vss", via=True):
    stack, names = tie(*at, net)
    shapes = list(shapes) + (stack if via else stack[:1])
    labels = list(labels) + names
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("shielded")
    for (layer, datatype), (left, bottom, right, top) in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    for (layer, datatype), text, x, y in labels:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DText(text, x, y))
    layout.write(str(path))


DIFFUSION = ((65, 20), (10, 10, 12, 11))
POLY = ((66, 20), (10.5, 9.5, 10.65, 10.5))
METAL5 = (72, 20)


def run(path):
    out = io.StringIO()
    with redirect_stdout(out):
        code = light_shield.main([str(path)])
    return code, out.getvalue()


class LightShield(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "cell.gds"

    def tearDown(self):
        self.folder.cleanup()

    def test_covered(self):
        write_cell(self.path, [DIFFUSION, POLY, (METAL5, (8, 7.5, 14, 13.5))])
        code, out = run(self.path)
        self.assertEqual(code, 0, out)
        self.assertIn("0 open shapes", out)

    def test_overlap_of_half_the_rule_is_open(self):
        # 1 um of overlap round the diffusion, half the rule
        write_cell(self.path, [DIFFUSION, (METAL5, (9, 9, 13, 12))])
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("diffusion at (10.000, 10.000) to (12.000, 11.000)", out)
        # halo 6 x 5 um2 less the 4 x 3 um2 sheet
        self.assertIn("has 18.000 um2", out)

    def test_open_on_one_side(self):
        write_cell(self.path, [DIFFUSION, POLY, (METAL5, (8, 7.5, 14, 12.9))])
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("diffusion at", out)
        self.assertIn("1 open shapes", out)
        self.assertIn("has 0.600 um2", out)
        self.assertNotIn("poly at", out)

    def test_inside_a_window(self):
        sheet = [(METAL5, (0, 0, 30, 8)), (METAL5, (0, 14, 30, 22)), (METAL5, (0, 8, 6, 14)), (METAL5, (16, 8, 30, 14))]
        write_cell(self.path, [DIFFUSION] + sheet, [((72, 5), "light_window", 11, 12)], at=(20, 4))
        code, out = run(self.path)
        self.assertEqual(code, 0, out)

    def test_label_outside_the_opening(self):
        sheet = [(METAL5, (0, 0, 30, 8)), (METAL5, (0, 14, 30, 22)), (METAL5, (0, 8, 6, 14)), (METAL5, (16, 8, 30, 14))]
        write_cell(self.path, [DIFFUSION] + sheet, [((72, 5), "light_window", 20, 4)], at=(20, 4))
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("diffusion at", out)

    def test_other_label_is_no_window(self):
        sheet = [(METAL5, (0, 0, 30, 8)), (METAL5, (0, 14, 30, 22)), (METAL5, (0, 8, 6, 14)), (METAL5, (16, 8, 30, 14))]
        write_cell(self.path, [DIFFUSION] + sheet, [((72, 5), "window", 11, 12)], at=(20, 4))
        code, _ = run(self.path)
        self.assertEqual(code, 1)

    def test_floating_sheet(self):
        # the via4 is left out, so the sheet is a net of its own
        write_cell(self.path, [DIFFUSION, (METAL5, (0, 0, 30, 30))], via=False)
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("metal5 not tied to vss (net unnamed)", out)

    def test_sheet_on_another_net(self):
        write_cell(self.path, [DIFFUSION, (METAL5, (0, 0, 30, 30))], net="vdd")
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("metal5 not tied to vss (net vdd)", out)

    def test_mim_plates_stay_apart(self):
        # a MIM with its bottom plate on vss and its top plate on pd, reached by a via3 on the plate
        # the bottom plate reaches the sheet's own tie through a via3 beside the plate
        mim = [((70, 20), (10, 0, 29, 13)), ((70, 44), (10.9, 12.4, 11.1, 12.6)),
               ((89, 44), (20.2, 0.2, 28.8, 8.8)), ((70, 44), (24, 4, 24.2, 4.2)), ((71, 20), (23.5, 3.5, 24.7, 4.7))]
        labels = [((71, 5), "pd", 24.1, 4.1)]
        write_cell(self.path, [DIFFUSION, (METAL5, (0, 0, 30, 30))] + mim, labels=labels)
        code, out = run(self.path)
        self.assertEqual(code, 0, out)

    def test_no_metal5(self):
        write_cell(self.path, [DIFFUSION, ((71, 20), (0, 0, 30, 30))])
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("no metal5", out)

    def test_no_diffusion(self):
        write_cell(self.path, [(METAL5, (0, 0, 30, 30))])
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("no diffusion or poly", out)

    def test_missing_file(self):
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("error:", out)

    def test_garbled_file(self):
        self.path.write_bytes(b"not a layout\n" * 8)
        code, out = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("error:", out)

    def test_one_bad_file_of_two(self):
        good = Path(self.folder.name) / "good.gds"
        write_cell(good, [DIFFUSION, (METAL5, (8, 7.5, 14, 13.5))])
        write_cell(self.path, [DIFFUSION, (METAL5, (9, 9, 13, 12))])
        for order in ([good, self.path], [self.path, good]):
            out = io.StringIO()
            with redirect_stdout(out):
                code = light_shield.main([str(path) for path in order])
            self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
