# The 1.14 um MIM fails its own area rule

## What was seen

The first DRC of the drawn array (`signoff run signoff/array.toml --only drc`) reported MIM.f 324 times, once for every cell, dummies included. Every other rule of the kit's deck was clean once NW.e, M1.c1 and TV1.d were fixed in the same pass.

## Cause

MIM.a allows a MIM 1.14 um wide, but MIM.f asks for at least 1.30 um² per device. A 1.14 um square is 1.2996 um², which the deck measures on its 1 nm grid and refuses. The kit's smallest MIM is therefore not square.

## Fix

Every cell's MIM is 1.145 um square (1.311 um², 2.15 fF at typical against 2.13 fF for 1.14 um). The Metal5 bottom plate grows to 2.345 um, so the cell pitch is 2.585 um in both directions. circuits/cell.spice gives the MIM w = l = 1.145u, so the LVS sizes agree.
