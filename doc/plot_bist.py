import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from plot_layout import draw  # noqa: E402

SHOWN = {
    "Activ.drawing", "GatPoly.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing",
    "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Via4.drawing",
    "Metal5.drawing", "TopMetal1.drawing",
}


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2], SHOWN, 800, 800, labels=False)
