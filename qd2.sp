.include /work/main/build/headers/tt.sp
.include cell_m5w2.sp
