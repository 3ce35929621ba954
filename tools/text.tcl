# ==============================================================================
# text.tcl   file reading and writing for the project's scripts
# ==============================================================================

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The file always ends in one newline, whether or not the text does.
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    if {[string index $text end] ne "\n"} {
        puts $channel ""
    }
    close $channel
}
