proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}
