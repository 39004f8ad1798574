namespace eval files {}

# WHOLE FILES
# Inside this namespace the builtin read must be called as ::read.

proc files::require {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable file at $path"
    }
    return $path
}

proc files::read {path} {
    set handle [open [require $path] r]
    try {
        return [::read $handle]
    } finally {
        close $handle
    }
}

proc files::write {path text} {
    set handle [open $path w]
    try {
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
}

# CSV TABLES
# Rows as dicts keyed by the header, which must be exactly the columns given. A field that
# holds a comma is quoted. A quote left open or a line with more or fewer fields than the
# header is an error, because csv::split alone would shift the fields that follow. tcllib is
# required here and not at the top, so that scripts reading no table run on a bare tclsh.
proc files::read_csv {path columns} {
    package require csv
    set rows {}
    set number 0
    set header 0
    foreach line [split [files::read $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {![csv::iscomplete $line]} {
            error "$path:$number: a quote is left open: $line"
        }
        set fields [csv::split $line]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path:$number: header [join $fields ,] is not [join $columns ,]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields where the header has [llength $columns]: $line"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {!$header} {
        error "$path has no header"
    }
    return $rows
}

# Signoff's figure table, spec/values.csv of a run
proc files::read_values {path} {
    read_csv $path {row where value unit netlist}
}
