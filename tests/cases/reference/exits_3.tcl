# A stand-in lab that exits with a status no lab gives (0, 1 or 2).
puts "a stand-in lab, exiting 3"
exit 3
