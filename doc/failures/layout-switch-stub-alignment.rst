Stage switch stubs at the same x
================================

Once the pmos stage switches were drawn as two fingers round a shared drain, the layout script's
own check found met1 of n and f1, n and d, s2 and s3, and n and s1 too close. The drain had
moved to the middle of the pmos switch, so the pmos input head of a tile now stood at the x of
the nmos clamp's output stub, and one ran down to its channel track past the other running up.
The nmos switch of each tile is now placed so that its output strip lies under the pmos one,
which puts both input heads at one x and both outputs at another. The clamp sits on the side
away from the input head and is joined to the switch's drain on met1, so it has no stub of its
own.
