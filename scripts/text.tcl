# whole-file reads and writes of the project's scripts

namespace eval text {}

proc text::load {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set content [::read $handle]
    close $handle
    return $content
}

proc text::save {path content} {
    set handle [open $path w]
    puts -nonewline $handle $content
    close $handle
}
