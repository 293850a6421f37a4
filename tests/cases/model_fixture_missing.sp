* fixture whose include is missing
.include model_fixture_none.sp
