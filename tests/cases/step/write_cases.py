"""Writes the waveform cases of this folder: python3 write_cases.py [FOLDER]."""
import sys
from pathlib import Path

M6 = "@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[id]"
M7 = "@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[id]"
HEADER = f" time            {M6} {M7} v(inp)          v(inn)          v(outp)         v(outn)        "


def row(*values):
    return " " + "  ".join(f"{value:.8e}" for value in values) + " "


def good_rows():
    """At rest, then from 1 ns an input jump of 0.5 V that decays as 1/t, with M6 dipping and M7 rising."""
    rows = [row(0.0, 5.6e-5, 5.6e-5, 0.95, 0.95, 0.7, 0.7)]
    for k in range(1, 12):
        decay = 1 / k
        rows.append(row(k * 1e-9, 5.6e-5 * (1 - 0.8 * decay), 5.6e-5 * (1 + 0.5 * decay), 0.95 + 0.25 * decay,
                        0.95 - 0.25 * decay, 0.7 + 0.5 * (1 - decay), 0.7 - 0.5 * (1 - decay)))
    return rows


def with_value(line, column, value):
    words = line.split()
    words[column] = value
    return " " + "  ".join(words) + " "


def cases():
    rows = good_rows()
    good = [HEADER, *rows]
    swapped = list(good)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    return {
        "good.txt": good,
        "empty.txt": [],
        "operating_point.txt": [HEADER.replace(" time  ", " vdd   ", 1), row(1.5, 5.6e-5, 5.6e-5, 0.95, 0.95, 0.7, 0.7)],
        "other_device.txt": [HEADER.replace("xm6", "xm4"), *rows],
        "not_number.txt": [*good[:5], good[5].replace("e-05", "e-O5", 1), *good[6:]],
        "row_short.txt": [*good[:6], " ".join(good[6].split()[:6]), *good[7:]],
        "time_back.txt": swapped,
        "nan.txt": [*good[:7], with_value(good[7], 1, "nan"), *good[8:]],
        "cut_short.txt": good[:6],
        "frozen_current.txt": [HEADER, *(with_value(line, 2, "5.60741748e-05") for line in rows)],
        "frozen_output.txt": [HEADER, *(with_value(line, 6, "6.98657184e-01") for line in rows)],
    }


def write(folder):
    for name, lines in cases().items():
        (Path(folder) / name).write_text("".join(f"{line}\n" for line in lines))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
