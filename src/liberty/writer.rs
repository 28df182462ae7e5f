use super::Group;

pub fn write(_group: &Group) -> String {
    unimplemented!()
}
