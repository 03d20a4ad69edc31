Contacts on the half grid
=========================

Magic and KLayout found mcons 0.165 um wide in the mixer and the nor, and met1 enclosing the top
mcon of a strip by 0.055 um. The contact column was centred on half the finger width, which for
fingers of 1.75 and 1.935 um falls on 2.5 nm, and each edge was then rounded to the 5 nm grid on
its own, one of them downward. Contact centres are now snapped to the grid before the contact is
drawn, and the met1 stub is measured from the snapped centre.
