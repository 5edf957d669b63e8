#!/bin/sh
# summary of the crossing runs named as BENCH:CORNER: signoff's own row lines and
# the bench's main figures from the ngspice log, or a command bench's own output;
# exits 1 if a run printed no figure, if signoff exited non-zero, or if a row is
# not met
status=0
for run in "$@"; do
    bench=${run%%:*} corner=${run#*:}
    out=build/crossings/$bench.$corner
    log=$out/spec/$bench/$corner/run.log
    [ "$bench" = trim ] && log=$out/spec/$bench/$corner/command.log
    echo "$bench $corner, exit $(cat "$out.rc" 2>/dev/null || echo none)"
    case $bench in
        read|read_iadj0) keep='access_ns|correct_bits|wake_ns|rail_pct|wake_bits|rail_asleep_mv|wl_to_precharge_ps|sae_raw_to_wl_off_ps|unselected_wl_peak_mv|rdy_to_clk_ns|wake_peak_ma|vvdd_drop_pct' ;;
        split) keep='split_mv|path_a_ps|path_b_ps|wlsum_to_trip_ps|trip_to_sae_ps' ;;
        rnm) keep='rnm_mv' ;;
        trim) keep='band_code|band_room_mv|trim_code|split_code[0-9]+_mv' ;;
        pd_pulse) keep='(pulse_ns|wake_ns|rail_pct|rdy_low_mv)_[0-9]|wake_ns|rail_pct|word_[0-9]|correct_bits' ;;
        write_busy) keep='(busy|we)_[0-9]|write_busy_ns|write_end_ns|correct_bits' ;;
        pd_setup) keep='pd_setup_ns|write_busy_ns|write_end_ns|busy_to_pd_ps|end_to_pd_ps|wake_ns|wake_bits|correct_bits' ;;
        *) keep='' ;;
    esac
    figures=$(grep -E "^($keep) *= *-?[0-9]" "$log" 2>/dev/null | awk '{ sub(/=/, " = "); printf "  %s %.4g\n", $1, $3 }')
    if [ -z "$figures" ]; then
        echo "  FAILED: no figure printed, see $out.txt"
        status=1
    elif [ "$(cat "$out.rc" 2>/dev/null)" != 0 ]; then
        echo "  FAILED: signoff exit $(cat "$out.rc" 2>/dev/null || echo none), see $out.txt"
        status=1
    fi
    [ -n "$figures" ] && echo "$figures"
    grep -E '^row |ERROR|rror:' "$out.txt" 2>/dev/null | sed 's/^/  /'
    if grep '^row ' "$out.txt" 2>/dev/null | grep -qv ', met '; then
        status=1
    fi
    echo
done
exit $status
