# Schematics that dp12t.drive must refuse

[[case]]
name = "drive_inv_x4_without_y"
command = "{python} -m dp12t.drive INV_X4 --schematic tests/cases/drive/{{cell}}.cdl"
says = "drive: cannot run: tests/cases/drive/INV_X4.cdl: .SUBCKT INV_X4 lacks output Y"

[[case]]
name = "drive_fai_x2_without_con"
command = "{python} -m dp12t.drive FAI_X2 --schematic tests/cases/drive/{{cell}}.cdl"
says = "drive: cannot run: tests/cases/drive/FAI_X2.cdl: .SUBCKT FAI_X2 lacks output CON"
