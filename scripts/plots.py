"""Common finish of the project's plots"""

import sys
import textwrap
from pathlib import Path


def save(figure, axes, title, target, width, name):
    """Title the top axes with the wrapped title, then write the figure to target."""
    axes.set_title("\n".join(textwrap.wrap(title, width)), fontsize=8)
    figure.tight_layout()
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"{name}: wrote {target}", file=sys.stderr)
