# ------------------------------------------------------------------------------
# files.test: option parser and whole-file writes and reads
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---------------------------------------------------------------- options

test args-defaults-kept {keys not given keep their defaults} -body {
    alvos::args::parse 999 cmd {-b 3} {-a 1 -b 2}
} -result {-a 1 -b 3}

test args-odd-count-fails {} -body {
    alvos::args::parse 999 cmd {-a} {-a 1}
} -returnCodes error -result {ALVOS-999: cmd: options come as -key value pairs, got '-a'}

test args-unknown-fails {an unknown key names the known ones, required ones too} -body {
    alvos::args::parse 999 cmd {-c 1} {-a 1} {-r}
} -returnCodes error -result {ALVOS-999: cmd: unknown option '-c'; known: -a, -r}

test args-required-missing-fails {} -body {
    alvos::args::parse 999 cmd {-a 2} {-a 1} {-r -s}
} -returnCodes error -result {ALVOS-999: cmd: option -r is missing; give -r -s}

test args-required-given {required keys join the defaults} -body {
    alvos::args::parse 999 cmd {-s 5 -r 4} {-a 1} {-r -s}
} -result {-a 1 -s 5 -r 4}

# ---------------------------------------------------------------- files

test files-write-whole {the text stands under the name; no temporary is left} -body {
    set d [work_dir write]
    alvos::files::write [file join $d sub f.txt] "one\ntwo\n" 999 "test file"
    list [read_text [file join $d sub f.txt]] [glob -nocomplain -directory [file join $d sub] *.tmp]
} -result [list "one\ntwo\n" {}]

# Another process's temporary under the fixed name FILE.tmp (here a folder, so that it
# cannot be overwritten) does not stop this one, because each process has its own.
test files-write-other-temporary {a FILE.tmp of another writer is not this one's} -body {
    set d [work_dir other]
    file mkdir [file join $d f.txt.tmp]
    alvos::files::write [file join $d f.txt] "x\n" 999 "test file"
    read_text [file join $d f.txt]
} -result "x\n"

test files-write-folder-fails {a name that is a folder is refused} -body {
    set d [work_dir folder]
    alvos::files::write $d "x\n" 999 "test file"
} -returnCodes error -match glob -result {ALVOS-999: test file */folder is a folder; give a file name, such as */folder/folder}

test files-write-under-file-fails {a name under a file fails, naming it} -body {
    set f [write_text [file join [work_dir under] plain] "x\n"]
    alvos::files::write [file join $f x.txt] "x\n" 999 "test file"
} -returnCodes error -match glob -result {ALVOS-999: cannot write test file */plain/x.txt: *; give a path in a folder you can write}

test files-read-missing-fails {} -body {
    alvos::files::read [file join [work_dir missing] none] 999 "test file" "make it first"
} -returnCodes error -match glob -result {ALVOS-999: test file */none is missing; make it first}

test files-read-folder-fails {} -body {
    alvos::files::read [work_dir read-folder] 999 "test file" "make it first"
} -returnCodes error -match glob -result {ALVOS-999: test file */read-folder is a folder; give the file itself}

test files-command-line-braces-blanks {a word with blanks in braces, others bare} {
    alvos::files::command_line [list -cells "sg13g2_inv_2 sg13g2_inv_4" -jobs 4]
} {-cells {sg13g2_inv_2 sg13g2_inv_4} -jobs 4}

test files-command-line-empty {an empty word stays a word} {
    alvos::files::command_line [list -run "" -jobs 1]
} {-run {} -jobs 1}

finish
