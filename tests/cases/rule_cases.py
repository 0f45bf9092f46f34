"""Small layouts with known answers for layout/rules.py, each written by one function into a folder."""
import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(folder, name, shapes):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 0.5, y + 1.0)), (PSD, (x - 0.1, y - 0.1, x + 0.6, y + 1.1))]


def nplus(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 1.0))]


# LU.B

def tie_at(folder, far):
    """An N+ area whose farthest corner lies far um from the edge of a tie to its right."""
    return write(folder, f"tie_{far:g}".replace(".", "p"), nplus(0, 0) + tie(far, 0))


def two_areas(folder, first_far):
    """N+ areas 5 and 19 um from one tie; first_far puts the farther one first in the file."""
    near, far = nplus(23.5, 0), nplus(0, 0)
    return write(folder, f"two_areas_{int(first_far)}", (far + near if first_far else near + far) + tie(19, 0))


def inside_well(folder):
    """An N+ area 30 um from the tie, but inside an n-well, where LU.b does not apply."""
    return write(folder, "inside_well", nplus(0, 0) + [(NWELL, (-0.5, -0.5, 1.5, 1.5))] + tie(30, 0))


# SPACE BESIDE A WIDE LINE

def beside(folder, layer, width, space, run, thin=0.2, name=None):
    """A line of the given width and a thin line beside it over a parallel run of run um."""
    shapes = [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + thin, run))]
    return write(folder, name or f"beside_{layer[0]}_{width:g}_{space:g}_{run:g}".replace(".", "p"), shapes)


def two_gaps(folder, near_first):
    """One wide Metal2 line with thin lines 0.22 and 0.23 um away on either side; near_first draws the 0.22 one first."""
    wide = [(METAL2, (0, 0, 0.6, 2))]
    near, far = [(METAL2, (0.82, 0, 1.02, 2))], [(METAL2, (-0.43, 0, -0.23, 2))]
    return write(folder, f"two_gaps_{int(near_first)}", wide + (near + far if near_first else far + near))


def slanted(folder):
    path = folder / "slanted.gds"
    cell = gdstk.Cell("slanted")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=METAL1[0], datatype=METAL1[1]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path
