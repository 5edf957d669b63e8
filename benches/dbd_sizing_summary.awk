FNR == 1 {
    split(FILENAME, part, "/")
    case = part[length(part) - 1]
    mismatch = case ~ /^ss_mm_/
    if (!mismatch)
        cases[++ncases] = case
}

{
    name = $1
    value = $3
    if (mismatch) {
        if (!(name in count))
            names[++nnames] = name
        count[name]++
        sum[name] += value
        square[name] += value * value
    } else {
        nominal[case, name] = value
    }
}

END {
    printf "%-12s %8s %8s %8s %8s %8s %8s %8s %8s %8s\n", "case", "cell_ua", "m_prop", "m_stack", "ps_prop", "ps_stack", "trip_mv", "sae_mv", "split_p", "split_s"
    for (i = 1; i <= ncases; i++) {
        c = cases[i]
        printf "%-12s %8.1f %8.2f %8.2f %8.1f %8.1f %8.0f %8.0f %8.0f %8.0f\n", c, nominal[c, "cell_ua"], nominal[c, "proposed_m"], nominal[c, "stacked_m"], nominal[c, "proposed_delay_ps"], nominal[c, "stacked_delay_ps"], nominal[c, "proposed_trip_drop_mv"], nominal[c, "proposed_drop_at_sae_mv"], nominal[c, "proposed_split_mv"], nominal[c, "stacked_split_mv"]
    }
    print ""
    printf "%-26s %6s %10s %10s %11s %11s\n", "ss_mm figure", "n", "mean", "sigma", "sigma/mean", "mean-3sigma"
    for (i = 1; i <= nnames; i++) {
        name = names[i]
        n = count[name]
        mean = sum[name] / n
        variance = (square[name] - n * mean * mean) / (n - 1)
        sigma = sqrt(variance > 0 ? variance : 0)
        printf "%-26s %6d %10.2f %10.2f %10.2f%% %11.2f\n", name, n, mean, sigma, 100 * sigma / mean, mean - 3 * sigma
    }
}
