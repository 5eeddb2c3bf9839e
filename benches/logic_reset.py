#!/usr/bin/env python3
"""Health test reset bench"""

from logic import run_folder, simulate


def main():
    folder = run_folder("reset")
    print(f"working in {folder}", flush=True)
    figures = simulate(folder, "reset_tb", ["tb/reset_tb.sv", "rtl/health.sv"], [], ["unknown_outputs"])
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
