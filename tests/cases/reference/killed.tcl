# A stand-in lab killed by a signal before its verdicts.
puts "a stand-in lab, killed"
flush stdout
exec kill -KILL [pid]
after 10000
