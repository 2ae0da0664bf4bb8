# RESULT LINES
FNR == 1 {
    run = FILENAME
    sub(/.*inverter_load_/, "", run)
    sub(/\.log$/, "", run)
}

$1 ~ /^c[0-9]+$/ && $2 == "hand_cvf_na" && $3 == "=" {
    hand[run, $1] = $4
}

$1 ~ /^c[0-9]+$/ && $2 ~ /^n[0-9]+p[0-9]+$/ && $4 == "=" {
    key = run SUBSEP $1 SUBSEP $2
    if (!(key in seen)) {
        seen[key] = 1
        order[++count] = key
    }
    value[key, $3] = $5
}

# TABLE
function show(number, digits) {
    if (number !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)
        return number
    text = sprintf("%." digits "f", number)
    if (text ~ /^-0\.0*$/)
        text = substr(text, 2)
    return text
}

END {
    printf "%-12s %-5s %-9s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s\n", \
        "run", "load", "size", "high_v", "low_v", "hend_v", "rise_ns", "fall_ns", \
        "freq", "duty", "idd_na", "hand_na", "cin_ff"
    for (row = 1; row <= count; row++) {
        key = order[row]
        split(key, part, SUBSEP)
        printf "%-12s %-5s %-9s %7s %7s %7s %7s %7s %7s %7s %8s %8s %7s\n", \
            part[1], part[2], part[3], \
            show(value[key, "clk_high_v"], 3), show(value[key, "clk_low_v"], 3), \
            show(value[key, "clk_high_end_v"], 3), \
            show(value[key, "clk_rise_ns"], 1), show(value[key, "clk_fall_ns"], 1), \
            show(value[key, "freq_mhz"], 2), show(value[key, "duty_pct"], 1), \
            show(value[key, "idd_na"], 1), show(hand[part[1], part[2]], 1), \
            show(value[key, "cin_ff"], 2)
    }
}
