"""Statistics of an RO PUF population (numpy only; everything else is Tcl).

    python stats.py responses.tsv NOMINAL OUTDIR [DIGITS]

responses.tsv: chip, challenge, condition, fA_hz, fB_hz, bit (lib/population.tcl).
NOMINAL is the reference condition (27 degC, nominal VDD). Writes OUTDIR/summary.tsv
(metric, value) and OUTDIR/hist.tsv (kind, condition, bin, count). DIGITS: significant
digits of the summary's numbers (default 6; 17 keeps every bit of a double, for
tests/crosscheck.test, which holds the figures to a second implementation in Tcl).

Equations (labs/lab3/README.md):
  HD(Ri, Rj)   = sum_t Ri,t xor Rj,t                                  paper 001 eq. 7
  uniqueness   = 2/(m(m-1)) sum_{a<b} HD(Ra, Rb)/n * 100 %             paper 000 eq. 13, 001 eq. 9
  uniformity_i = 1/n sum_t Ri,t * 100 %; reported as the mean over chips   001 eq. 10
  bit aliasing_t = 1/m sum_i Ri,t * 100 %                  (per challenge, over chips)
  flips(cond)  = 1/m sum_i HD(Ri,nom, Ri,cond)/n * 100 %              001 eq. 6 (HD_intra)
  reliability  = 100 % - flips                                        000 eq. 14, 001 eq. 8

Beside uniqueness, uniformity and each condition's flips: the 95 % Wilson score
interval of the figure read as a proportion of the m*n response bits
(ci95_lo.<metric>, ci95_hi.<metric>). It says how far a sample of this size can lie
from the population's figure; the grader holds the point figure to the row. The bits
of one chip share devices, so the interval is, if anything, too narrow.
"""
import sys
import numpy as np


def load(path):
    rows = []
    with open(path) as f:
        header = f.readline().rstrip("\n").split("\t")
        if header[:6] != ["chip", "challenge", "condition", "fA_hz", "fB_hz", "bit"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        for line in f:
            p = line.rstrip("\n").split("\t")
            if len(p) < 6:
                continue
            rows.append((int(p[0]), p[1], p[2], float(p[3]), float(p[4]), int(p[5])))
    if not rows:
        raise SystemExit(f"{path}: no responses")
    return rows


def wilson_pct(pct, n, z=1.96):
    """95 % Wilson score interval, in %, of a proportion measured as pct % of n."""
    p = pct / 100.0
    d = 1.0 + z * z / n
    c = (p + z * z / (2.0 * n)) / d
    h = z * np.sqrt(p * (1.0 - p) / n + z * z / (4.0 * n * n)) / d
    return 100.0 * max(0.0, c - h), 100.0 * min(1.0, c + h)


def cube(rows):
    """Arrays [condition, chip, challenge] of fA, fB and bits, in first-seen order."""
    chips = sorted({r[0] for r in rows})
    chals, conds = [], []
    for r in rows:
        if r[1] not in chals:
            chals.append(r[1])
        if r[2] not in conds:
            conds.append(r[2])
    fa = np.full((len(conds), len(chips), len(chals)), np.nan)
    fb = np.full_like(fa, np.nan)
    bit = np.full(fa.shape, -1, dtype=int)
    ci = {c: i for i, c in enumerate(chips)}
    hi = {c: i for i, c in enumerate(chals)}
    ki = {c: i for i, c in enumerate(conds)}
    for chip, ch, cond, a, b, x in rows:
        fa[ki[cond], ci[chip], hi[ch]] = a
        fb[ki[cond], ci[chip], hi[ch]] = b
        bit[ki[cond], ci[chip], hi[ch]] = x
    if np.isnan(fa).any():
        raise SystemExit("responses.tsv is incomplete: a chip lacks a challenge or a condition")
    # the response bit is recomputed from the frequencies: 1 = ring A faster
    if ((fa > fb).astype(int) != bit).any():
        raise SystemExit("responses.tsv: a bit disagrees with its frequencies")
    return chips, chals, conds, fa, fb, bit


def main():
    path, nominal, outdir = sys.argv[1], sys.argv[2], sys.argv[3]
    digits = int(sys.argv[4]) if len(sys.argv) > 4 else 6
    chips, chals, conds, fa, fb, bit = cube(load(path))
    if nominal not in conds:
        raise SystemExit(f"reference condition {nominal} not in {conds}")
    k0 = conds.index(nominal)
    m, n = len(chips), len(chals)
    R = bit[k0]                                   # m x n nominal responses
    S = []                                        # (metric, value)

    def put(k, v):
        S.append((k, v))

    def put_ci(k, v):
        lo, hi = wilson_pct(v, m * n)
        put(f"ci95_lo.{k}", lo)
        put(f"ci95_hi.{k}", hi)

    put("chips", m)
    put("challenges", n)
    put("conditions", len(conds))
    put("bits", m * n)

    # uniqueness: mean pairwise inter-chip Hamming distance (eq. 13)
    hd_inter = []
    for a in range(m - 1):
        hd_inter.extend(np.sum(R[a] != R[a + 1:], axis=1))
    hd_inter = np.array(hd_inter, dtype=float)
    if m > 1:
        put("uniqueness_pct", 100.0 * hd_inter.mean() / n)
        put_ci("uniqueness_pct", 100.0 * hd_inter.mean() / n)
        put("uniqueness_sd_pct", 100.0 * hd_inter.std() / n)
        put("inter_hd_min_pct", 100.0 * hd_inter.min() / n)
        put("inter_hd_max_pct", 100.0 * hd_inter.max() / n)
    # uniformity (eq. 10) per chip, mean over chips
    u = 100.0 * R.mean(axis=1)
    put("uniformity_pct", u.mean())
    put_ci("uniformity_pct", u.mean())
    put("uniformity_chip_min_pct", u.min())
    put("uniformity_chip_max_pct", u.max())
    # bit aliasing per challenge over chips
    ba = 100.0 * R.mean(axis=0)
    put("bit_aliasing_mean_pct", ba.mean())
    put("bit_aliasing_min_pct", ba.min())
    put("bit_aliasing_max_pct", ba.max())

    # frequency difference of the pair, relative: d = (fA - fB) / mean(fA, fB)
    d = 2.0 * (fa - fb) / (fa + fb)
    d0 = d[k0]
    put("dfrel_mean_pct", 100.0 * d0.mean())
    put("dfrel_sd_pct", 100.0 * d0.std(ddof=1) if d0.size > 1 else 0.0)
    put("dfrel_abs_median_pct", 100.0 * np.median(np.abs(d0)))
    put("dfrel_abs_min_pct", 100.0 * np.abs(d0).min())
    # the challenges of one pair share devices: how alike are the differences of a
    # chip under two challenges? (mean correlation over chips, all challenge pairs)
    if m > 2 and n > 1:
        cc = np.corrcoef(d0.T)
        put("dfrel_challenge_corr", float(cc[np.triu_indices(n, 1)].mean()))
    # single-ring frequency spread from mismatch: per challenge, over chips and rings
    fr = np.concatenate([fa[k0], fb[k0]], axis=0)          # 2m x n
    put("f_mean_hz", fr.mean())
    put("f_min_hz", fr.min())
    put("f_max_hz", fr.max())
    if fr.shape[0] > 2:
        put("f_sigma_rel_pct", 100.0 * np.mean(fr.std(axis=0, ddof=1) / fr.mean(axis=0)))

    # reliability over conditions (eq. 6, 8 / eq. 14)
    worst, worst_k, shift_max = -1.0, "", np.zeros_like(d0)
    for k, cname in enumerate(conds):
        if k == k0:
            continue
        hd = np.sum(bit[k] != R, axis=1)                   # per chip
        fl = 100.0 * hd.mean() / n
        put(f"flips_pct.{cname}", fl)
        put_ci(f"flips_pct.{cname}", fl)
        put(f"reliability_pct.{cname}", 100.0 - fl)
        put(f"flips_chip_max_pct.{cname}", 100.0 * hd.max() / n)
        put(f"flipped_bits.{cname}", int(hd.sum()))
        sh = d[k] - d0                                      # environmental shift of d
        put(f"shift_rms_pct.{cname}", 100.0 * np.sqrt(np.mean(sh ** 2)))
        put(f"shift_mean_pct.{cname}", 100.0 * sh.mean())
        put(f"f_ratio_mean.{cname}", float(np.mean((fa[k] + fb[k]) / (fa[k0] + fb[k0]))))
        shift_max = np.maximum(shift_max, np.abs(sh))
        if fl > worst:
            worst, worst_k = fl, cname
    if worst_k:
        put("flips_worst_pct", worst)
        put("flips_worst_condition", worst_k)
        put("reliability_worst_pct", 100.0 - worst)
        # close bits: the environment moves the pair's difference by more than its
        # margin at the reference condition (every flip is such a bit)
        close = np.abs(d0) < shift_max
        put("close_bits", int(close.sum()))
        put("close_bits_pct", 100.0 * close.mean())
        flipped = (bit[[k for k in range(len(conds)) if k != k0]] != R).any(axis=0)
        put("flipped_any_bits", int(flipped.sum()))
        put("flipped_any_pct", 100.0 * flipped.mean())
        put("flips_not_close", int((flipped & ~close).sum()))

    with open(f"{outdir}/summary.tsv", "w") as f:
        f.write("metric\tvalue\n")
        for k, v in S:
            f.write(f"{k}\t{v:.{digits}g}\n" if isinstance(v, float) else f"{k}\t{v}\n")

    # histograms: inter-chip HD at the reference condition, intra-chip HD (flips
    # per chip) at every other condition, and the relative frequency difference
    with open(f"{outdir}/hist.tsv", "w") as f:
        f.write("kind\tcondition\tbin\tcount\n")
        if m > 1:
            cnt = np.bincount(hd_inter.astype(int), minlength=n + 1)
            for b, c in enumerate(cnt):
                f.write(f"inter_hd\t{nominal}\t{b}\t{c}\n")
        for k, cname in enumerate(conds):
            if k == k0:
                continue
            cnt = np.bincount(np.sum(bit[k] != R, axis=1), minlength=n + 1)
            for b, c in enumerate(cnt):
                f.write(f"intra_hd\t{cname}\t{b}\t{c}\n")
        lim = max(np.abs(d0).max() * 100.0, 1e-3)
        edges = np.linspace(-lim, lim, 17)
        cnt, _ = np.histogram(100.0 * d0, bins=edges)
        for e, c in zip(edges[:-1], cnt):
            f.write(f"dfrel_pct\t{nominal}\t{e:.4g}\t{c}\n")


if __name__ == "__main__":
    main()
