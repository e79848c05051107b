# The command line as a shell hands it over (RV-10).
source [file join [file dirname [file normalize [info script]]] common.tcl]

# bash splits -cells {sg13g2_nand2_2 sg13g2_nor3_1} into "{sg13g2_nand2_2" and
# "sg13g2_nor3_1}"; joined back they are one list of two cells.
test cli-braced-list-split-by-shell {the words of a braced list make one list again} -body {
    set o [alvos::cli::options sweep [list -cells "{sg13g2_nand2_2" "sg13g2_nor3_1}" \
        -jobs 2] {-cells {} -jobs 1}]
    list [llength [dict get $o -cells]] [dict get $o -cells] [dict get $o -jobs]
} -result {2 {sg13g2_nand2_2 sg13g2_nor3_1} 2}

test cli-three-words {three words, the middle one bare} -body {
    alvos::cli::rejoin [list -temp "{-40" 27 "125}"]
} -result {-temp {-40 27 125}}

test cli-one-braced-word {a braced word the shell kept whole stays one list} -body {
    alvos::cli::rejoin [list -cells "{sg13g2_inv_1}"]
} -result {-cells {{sg13g2_inv_1}}}

test cli-unclosed-brace-fails {} -body {
    alvos::cli::rejoin [list -cells "\{sg13g2_inv_1" sg13g2_buf_1]
} -returnCodes error -match glob -result {ALVOS-1002: the brace of * is never closed*}

test cli-text-after-brace-fails {} -body {
    alvos::cli::rejoin [list -cells "{sg13g2_inv_1" "sg13g2_buf_1}x"]
} -returnCodes error -match glob -result {ALVOS-1002: * does not end where its brace closes*}

test cli-unknown-option-fails {} -body {
    alvos::cli::options sweep {-cell x} {-cells {}}
} -returnCodes error -match glob -result {ALVOS-1002: sweep: unknown option -cell*}

cleanupTests
