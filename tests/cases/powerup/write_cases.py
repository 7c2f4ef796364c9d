"""Writes the waveform cases of this folder: python3 write_cases.py [FOLDER]."""
import sys
from pathlib import Path

REFERENCE = "@m.xota.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]"
INJECTOR = "@m.xota.xms2.msky130_fd_pr__nfet_01v8_lvt[id]"
HEADER = f" time            {REFERENCE} {INJECTOR} v(outp)         v(outn)         v(vdd)         "


def row(time, reference, injector, output, supply):
    return f" {time:.8e}  {reference:.8e}  {injector:.8e}  {output:.8e}  {output:.8e}  {supply:.8e} "


def good_rows():
    rows = []
    for k in range(12):
        fraction = min(k * 1e-7 / 1e-6, 1)
        rows.append(row(k * 1e-7, 1e-5 * fraction, 1e-12 * (k + 1), 0.7 * fraction, 1.4 * fraction))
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
        "operating_point.txt": [HEADER.replace(" time  ", " vdd   ", 1), row(1.4, 7.4e-6, 1e-13, 0.69, 1.4)],
        "other_device.txt": [HEADER.replace("xmb1", "xmb2"), *rows],
        "not_number.txt": [*good[:5], good[5].replace("e-06", "e-O6", 1), *good[6:]],
        "row_short.txt": [*good[:6], " ".join(good[6].split()[:5]), *good[7:]],
        "time_back.txt": swapped,
        "nan.txt": [*good[:7], with_value(good[7], 1, "nan"), *good[8:]],
        "cut_short.txt": good[:6],
        "frozen.txt": [HEADER, *(with_value(line, 1, "7.47747099e-06") for line in rows)],
    }


def write(folder):
    for name, lines in cases().items():
        (Path(folder) / name).write_text("".join(f"{line}\n" for line in lines))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
