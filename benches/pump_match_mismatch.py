#!/usr/bin/env python3
"""Charge pump match over fixed mismatch seeds

Writes one seeded copy of a testbench for each seed (benches/pump_match.sp
unless --deck names another), runs them one after another and prints the
figures of every seed and their spread.  Each transistor inside the block
instances of the testbench gets a threshold offset through the BSIM-CMG
instance parameter delvtrand (the OSDI model does not take delvto), drawn
with a sigma of 15 mV/sqrt(nfin).  Run from the project root.
"""
import argparse
import math
import os
import random
import re
import subprocess
import sys
import tempfile

SIGMA_ONE_FIN = 0.015
SEEDS = [11, 23, 37, 41, 53, 67, 79, 97]


def read_subcircuits(paths):
    """Map each subcircuit name to its device list [(name, nfin)]."""
    circuits = {}
    for path in paths:
        current = None
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                key = words[0].lower()
                if key == '.subckt':
                    current = words[1].lower()
                    circuits[current] = []
                elif key == '.ends':
                    current = None
                elif current and key.startswith('n'):
                    match = re.search(r'\bnfin=(\d+)', line)
                    if not match:
                        sys.exit('no nfin on device %s in %s' % (words[0], path))
                    circuits[current].append((key, int(match.group(1))))
    return circuits


def deck_parts(deck):
    """Return the included block files and the top-level instances of a deck."""
    includes, instances = [], []
    with open(deck) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == '.include' and words[1].startswith('spice/'):
                includes.append(words[1])
            elif words[0][0] in 'xX':
                instances.append((words[0].lower(), words[-1].lower()))
    return includes, instances


def seeded_deck(deck, lines_to_add, path):
    root = os.getcwd()
    text = open(deck).read()
    text = re.sub(r'(?m)^\.include (spice/\S+)', lambda m: '.include ' + os.path.join(root, m.group(1)), text)
    if '.control' not in text:
        sys.exit('no .control block in %s' % deck)
    block = '\n'.join(lines_to_add)
    text = text.replace('.control', '.control\n' + block, 1)
    # reset reloads the circuit and drops the offsets, so apply them again after it
    text = re.sub(r'(?m)^(\s*reset\s*)$', lambda m: m.group(1) + '\n' + block, text)
    with open(path, 'w') as handle:
        handle.write(text)


def run(deck, path):
    result = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if re.search(r'(?i)error|timestep too small', log):
        sys.exit('ngspice failed on %s:\n%s' % (path, log[-2000:]))
    figures = {}
    for line in log.splitlines():
        match = re.match(r'^(\w+) = (\S+)$', line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        sys.exit('no figures from %s' % path)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('--deck', default='benches/pump_match.sp')
    parser.add_argument('--workdir', default=None)
    args = parser.parse_args()

    includes, instances = deck_parts(args.deck)
    circuits = read_subcircuits(includes)
    devices = []
    for instance, circuit in instances:
        if circuit not in circuits:
            sys.exit('subcircuit %s not found in %s' % (circuit, includes))
        devices += [('%s.%s' % (instance, name), nfin) for name, nfin in circuits[circuit]]
    print('%d transistors get a threshold offset' % len(devices))

    workdir = args.workdir or tempfile.mkdtemp(prefix='pump_match_')
    os.makedirs(workdir, exist_ok=True)
    results = []
    for seed in SEEDS:
        draw = random.Random(seed)
        alters = ['alter @n.%s[delvtrand] = %.6f' % (path, draw.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(nfin)))
                  for path, nfin in devices]
        path = os.path.join(workdir, 'pump_match_seed%d.sp' % seed)
        seeded_deck(args.deck, alters, path)
        figures = run(args.deck, path)
        results.append(figures)
        ratios = ' '.join('%s=%.4f' % (k, v) for k, v in sorted(figures.items()) if k.startswith('ratio'))
        print('seed %d: %s' % (seed, ratios), flush=True)

    for name in sorted(results[0]):
        values = [r[name] for r in results]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        print('%s_mean = %.6g' % (name, mean))
        print('%s_sigma = %.6g' % (name, sigma))
        print('%s_worst = %.6g' % (name, max(values) if name.startswith('ratio') else max(values, key=abs)))


if __name__ == '__main__':
    main()
