puts "no tcltest here"
exit 0
