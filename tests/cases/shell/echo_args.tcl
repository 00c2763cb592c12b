# echo_args.tcl  prints argc and argv
puts "$argc [join $argv]"
