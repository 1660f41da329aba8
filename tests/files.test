# The package's file writer: whole files or none

test files-write-1 {a write replaces the old text and leaves no partial file} -body {
    set dir [scratch files_replace]
    set path [file join $dir table.tsv]
    ember::writeFile $path "old\n"
    ember::writeFile $path "new, with a non-ASCII \u00b5\n"
    list [ember::readFile $path] [glob -nocomplain -tails -directory $dir *]
} -result [list "new, with a non-ASCII \u00b5\n" table.tsv]

test files-write-2 {a name taken by a folder is refused and the folder keeps its files} -body {
    set dir [scratch files_folder]
    set blocked [file join $dir blocked]
    file mkdir $blocked
    writeText [file join $blocked inside.tsv] "old\n"
    set status [catch {ember::writeFile $blocked "new\n"} message]
    list $status [string match "cannot write */blocked, which is a folder" $message] \
        [lsort [glob -nocomplain -tails -directory $dir *]] [glob -nocomplain -tails -directory $blocked *]
} -result {1 1 blocked inside.tsv}

test files-write-3 {a write into a missing folder fails} -body {
    ember::writeFile [file join [scratch files_missing] none table.tsv] "text\n"
} -returnCodes error -match glob -result {couldn't open "*none/table.tsv.partial*": no such file or directory}
