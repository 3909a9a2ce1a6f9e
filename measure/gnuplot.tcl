proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}
