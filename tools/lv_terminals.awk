# ============================================================================
# lv_terminals.awk   cm_shifter sg13_lv devices as shift bench lines
# ============================================================================
BEGIN {
    split("padp padn vref ibias en cm_ok vcc vdd", names, " ")
    for (i in names) port[names[i]] = names[i]
    port["inp"] = "xfe.inp"
    port["inn"] = "xfe.inn"
}
function node(name) {
    if (name == "vss") return "0"
    if (name in port) return "v(" port[name] ")"
    return "v(xfe.xshift." name ")"
}
/^XM/ && $6 ~ /^sg13_lv/ {
    printf "let lv = top(lv, spread(%s, %s, %s, %s))\n", node($2), node($3), node($4), node($5)
}
