#!/usr/bin/env tclsh
# Build the calloc that every ngspice run loads (scripts/ngspice_pad.c).

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build lib]
file mkdir $out
set library [file join $out ngspice_pad.so]

if {[catch {exec gcc -O2 -Wall -Wextra -Werror -shared -fPIC -o $library \
        [file join $root scripts ngspice_pad.c] 2>@1} message]} {
    puts stderr "pad: gcc failed: $message"
    exit 1
}
puts "pad: build/lib/ngspice_pad.so"
