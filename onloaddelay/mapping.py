"""Yosys mapping onto a written Liberty"""

import re
import subprocess
from pathlib import Path

from .characterise import fill
from .errors import ProjectError

SCRIPT = Path(__file__).resolve().parent / "tcl" / "map.ys"


class MappingError(ProjectError):
    pass


def map_design(liberty, design, top, folder):
    """{cell: count} of the design mapped with abc -liberty. Any error or unmapped cell raises."""
    liberty, design, folder = Path(liberty).resolve(), Path(design).resolve(), Path(folder).resolve()
    for path in (liberty, design):
        if not path.is_file():
            raise MappingError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "stat.txt"
    report.unlink(missing_ok=True)
    script = folder / "map.ys"
    script.write_text(fill(SCRIPT.read_text(), {"design": design, "top": top, "liberty": liberty, "report": report}))
    done = subprocess.run(["yosys", "-q", "-s", str(script)], cwd=folder, capture_output=True, text=True)
    (folder / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.is_file():
        raise MappingError(f"yosys failed on {liberty.name}: " + (done.stderr or done.stdout).strip()[-400:])

    # count the library's cells, and take any other cell as unmapped
    names = set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', liberty.read_text(), re.M))
    text = report.read_text()
    total = re.search(r"^\s+(\d+)\s+cells\s*$", text, re.M)
    if not total:
        raise MappingError(f"no cell count in {report}")
    counts = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\S+)\s*$", text, re.M) if name in names}
    others = sorted(name for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", text, re.M))
    if others or sum(counts.values()) != int(total[1]):
        raise MappingError(f"{liberty.name} leaves cells unmapped: {', '.join(others) or 'counts differ'}")
    return counts
